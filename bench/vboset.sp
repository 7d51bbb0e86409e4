* tahr-gain leak bias at reset release
.include $ROOT/spice/tahr_gain.sp

* supplies and references, every IP node at 0 V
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

* load, and the ADC sampling capacitor in track
cop outp 0 2p
con outn 0 2p
rap outp ap 1k
ran outn an 1k
cap ap vcm 1p
can an vcm 1p

.control
save v(x1.xc.rsf) v(x1.xc.xlp.vbo) v(x1.xc.xln.vbo) v(x1.xc.vbl)
tran 0.2u 3m 0 1u uic

* release at the fall of rsf, settled values over the last 0.2 ms
meas tran release when v(x1.xc.rsf)=0.5 fall=1
meas tran rsf_end find v(x1.xc.rsf) at=3m
meas tran bop_rel find v(x1.xc.xlp.vbo) at=release
meas tran bon_rel find v(x1.xc.xln.vbo) at=release
meas tran bl_rel find v(x1.xc.vbl) at=release
meas tran bop_a avg v(x1.xc.xlp.vbo) from=2.6m to=2.8m
meas tran bop_b avg v(x1.xc.xlp.vbo) from=2.8m to=3m
meas tran bon_a avg v(x1.xc.xln.vbo) from=2.6m to=2.8m
meas tran bon_b avg v(x1.xc.xln.vbo) from=2.8m to=3m
meas tran bl_b avg v(x1.xc.vbl) from=2.8m to=3m

* settled means no more than 0.5 mV of drift between the last two 0.2 ms spans
let drift_mv = 1000 * max(abs(bop_b - bop_a), abs(bon_b - bon_a))
let errp = 1000 * abs(bop_rel - bop_b)
let errn = 1000 * abs(bon_rel - bon_b)
let release_us = 1e6 * release
let vbl_err_mv = 1000 * (bl_rel - bl_b)
echo "vboset: release at $&release_us us, vbo drift over the last 0.4 ms $&drift_mv mV"
echo "vboset: vbl at release $&vbl_err_mv mV from its value at 3 ms"
if rsf_end gt 0.1 or drift_mv gt 0.5
  echo "vboset: reset closed at the end or vbo still moving, no figure"
else
  let vbo_err_mv = max(errp, errn)
  print vbo_err_mv
end
.endc
.end
