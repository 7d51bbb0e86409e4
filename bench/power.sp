* tahr-gain idle supply power
.include $ROOT/spice/tahr_gain.sp

* supplies and references
vdd vdd 0 pwl 0 0 10u {vdd}
vcmr vcmr 0 {0.6 + 0}
rcm vcmr vcm 100
ccm vcm 0 10p
ib vdd ibias dc {10u + 0}

* idle inputs through the source resistance
rip vcm inp 1k
rin vcm inn 1k

* gain code 3, rst low
vg1 g1 0 pwl 0 0 10u {vdd}
vg0 g0 0 pwl 0 0 10u {vdd}
vrst rst 0 {0 + 0}

x1 inp inn outp outn vcm ibias g1 g0 rst vdd 0 tahr_gain

* output loads
cop outp 0 2p
con outn 0 2p

.option method=gear reltol=1e-4
.control
tran 0.2u 100u uic

* A measure that fails leaves no vector, so the check below keeps bad at 1.
let bad = 1
meas tran idd avg i(vdd) from=80u to=100u
meas tran vsupply avg v(vdd) from=80u to=100u
meas tran rsf_end find v(x1.xc.rsf) at=100u

* bias source hangs on vdd, so i(vdd) holds it
let supply_uw = -idd * vsupply * 1e6
let bad = (rsf_end gt 0.1) + (supply_uw le 0)
if bad ne 0
  echo "no supply_uw: the run stopped early, or the reset is still closed at its end"
else
  print supply_uw
end
.endc
.end
