* tahr-gain sustained sine to steady state
.param freq=1k
.param code=3
.param outpp=1.2
.param tstop=0.4
.include $ROOT/spice/tahr_gain.sp

* supplies and references
vdd vdd 0 pwl 0 0 10u {vdd}
vcmr vcmr 0 {0.6 + 0}
rcm vcmr vcm 100
ccm vcm 0 10p
ib vdd ibias dc {10u + 0}

* outpp differential out at the gain of the code, from the first instant
vsp sp vcmr sin(0 {outpp / (4 * 2 ** code)} {freq})
esn sn vcmr sp vcmr -1
rip sp inp 1k
rin sn inn 1k

* gain code, rst low
vcode code 0 {code}
vg1 g1 0 pwl 0 0 10u {vdd * floor(code / 2)}
vg0 g0 0 pwl 0 0 10u {vdd * (code - 2 * floor(code / 2))}
vrst rst 0 {0 + 0}

x1 inp inn outp outn vcm ibias g1 g0 rst vdd 0 tahr_gain

* run length and frequency for the control part
.csparam tstop = {tstop}
.csparam freq = {freq}

* load, and the ADC sampling capacitor in track
cop outp 0 2p
con outn 0 2p
rap outp ap 1k
ran outn an 1k
cap ap vcm 1p
can an vcm 1p

.control
save v(outp) v(outn) v(x1.xc.gp) v(x1.xc.gn) v(x1.xc.rsf)
let period = 1 / freq
let step = period / 500
set stepv = "$&step"
set stopv = "$&tstop"
tran $stepv $stopv 0 $stepv uic

* windows of ten periods: early after the reset, and the last two
let tp = 1 / freq
let e0 = 2m
let e1 = e0 + 10 * tp
let l1 = tstop
let l0 = l1 - 10 * tp
let m0 = l0 - 10 * tp
meas tran rsf_end find v(x1.xc.rsf) at=$&e0
let out = v(outp) - v(outn)
meas tran off_early avg out from=$&e0 to=$&e1
meas tran off_mid avg out from=$&m0 to=$&l0
meas tran off_late avg out from=$&l0 to=$&l1
meas tran gp_early avg v(x1.xc.gp) from=$&e0 to=$&e1
meas tran gn_early avg v(x1.xc.gn) from=$&e0 to=$&e1
meas tran gp_late avg v(x1.xc.gp) from=$&l0 to=$&l1
meas tran gn_late avg v(x1.xc.gn) from=$&l0 to=$&l1
if rsf_end gt 0.1
  echo "steady: reset still closed at 2 ms, no figure"
  quit 1
end
let offset_early_mv = 1000 * off_early
let offset_mv = 1000 * off_late
let drift_mv = 1000 * (off_late - off_mid)
let gp_v = gp_late
let gn_v = gn_late
let shift_gp_mv = 1000 * (gp_late - gp_early)
let shift_gn_mv = 1000 * (gn_late - gn_early)
print offset_early_mv offset_mv drift_mv gp_v gn_v shift_gp_mv shift_gn_mv

* record for the spectrum: make steady reads the last twenty periods
linearize out
set wr_singlescale
set wr_vecnames
wrdata steady.dat out
.endc
.end
