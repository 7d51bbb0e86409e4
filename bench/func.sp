* tahr-gain gain codes 0 to 3 switched during one run
.param adc_start=0
.include $ROOT/bench/tranfix.sp

* supplies and references
vdd vdd 0 pwl 0 0 10u {vdd}
vcmr vcmr 0 {0.6 + 0}
rcm vcmr vcm 100
ccm vcm 0 10p

* 10 kHz sine, amplitude per code for 1.2 Vpp out; steps fall on zero crossings
vamp amp 0 pwl 0 0.3 200u 0.3 200.1u 0.15 350u 0.15 350.1u 0.075 500u 0.075 500.1u 0.0375
bsp sp 0 v = v(vcmr) + v(amp) * sin(2 * pi * 10k * time)
bsn sn 0 v = v(vcmr) - v(amp) * sin(2 * pi * 10k * time)
rip sp inp 1k
rin sn inn 1k

* code 0 from power-up, then 1, 2, 3 at 191, 341 and 491 us
vg1 g1 0 pwl 0 0 341u 0 341.02u {vdd}
vg0 g0 0 pwl 0 0 191u 0 191.02u {vdd} 341u {vdd} 341.02u 0 491u 0 491.02u {vdd}

* rst falls 29.6 us (the tt reset delay) before a peak of the input
vrst rst 0 pwl 0 {vdd} 45.4u {vdd} 45.42u 0
+ 190u 0 190.02u {vdd} 195.4u {vdd} 195.42u 0
+ 340u 0 340.02u {vdd} 345.4u {vdd} 345.42u 0
+ 490u 0 490.02u {vdd} 495.4u {vdd} 495.42u 0

.control
save v(sp) v(sn) v(ap) v(an) v(x1.xc.rsf)
tran 1u 640u 0 1u uic

* reset closed at each code change, open 3 us before each fit window
let bad = 1
meas tran held1 find v(x1.xc.rsf) at=200u
meas tran held2 find v(x1.xc.rsf) at=350u
meas tran held3 find v(x1.xc.rsf) at=500u
meas tran open0 find v(x1.xc.rsf) at=82u
meas tran open1 find v(x1.xc.rsf) at=232u
meas tran open2 find v(x1.xc.rsf) at=382u
meas tran open3 find v(x1.xc.rsf) at=532u
let bad = (held1 lt 0.6) + (held2 lt 0.6) + (held3 lt 0.6)
let bad = bad + (open0 gt 0.1) + (open1 gt 0.1) + (open2 gt 0.1) + (open3 gt 0.1)
if bad ne 0
  echo "reset did not follow rst: $&bad checks of rsf failed"
else
  * input phase at each release, 90 or 270 deg is a peak
  meas tran rel0 when v(x1.xc.rsf)=0.5 fall=1
  meas tran rel1 when v(x1.xc.rsf)=0.5 fall=2
  meas tran rel2 when v(x1.xc.rsf)=0.5 fall=3
  meas tran rel3 when v(x1.xc.rsf)=0.5 fall=4
  let release0_deg = 360 * (rel0 * 10k - floor(rel0 * 10k))
  let release1_deg = 360 * (rel1 * 10k - floor(rel1 * 10k))
  let release2_deg = 360 * (rel2 * 10k - floor(rel2 * 10k))
  let release3_deg = 360 * (rel3 * 10k - floor(rel3 * 10k))
  print release0_deg release1_deg release2_deg release3_deg

  * held samples at every whole microsecond
  let in = v(sp) - v(sn)
  let out = v(ap) - v(an)
  linearize in out
  set wr_singlescale
  set wr_vecnames
  wrdata func.dat in out
end
.endc
.end
