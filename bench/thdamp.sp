* tahr-gain THD against amplitude at 12 dB
.param adc_start=0
.param outpp=1.2
.include $ROOT/bench/tranfix.sp

* supplies and references
vdd vdd 0 pwl 0 0 10u {vdd}
vcmr vcmr 0 {0.6 + 0}
rcm vcmr vcm 100
ccm vcm 0 10p

* outpp volts peak to peak differential out at code 2
vsp sp vcmr sin(0 {outpp / 16} 10k)
esn sn vcmr sp vcmr -1
rip sp inp 1k
rin sn inn 1k

* gain code 2, rst low
vg1 g1 0 pwl 0 0 10u {vdd}
vg0 g0 0 {0 + 0}
vrst rst 0 {0 + 0}

.control
save v(ap) v(an) v(x1.xc.rsf)
tran 1u 580u 0 1u uic

* reset open 3 us before the record
meas tran rsf_open find v(x1.xc.rsf) at=77u
if rsf_open gt 0.1
  echo "reset still closed at 77 us"
else
  * samples held at every whole microsecond
  let out = v(ap) - v(an)
  linearize out
  set wr_singlescale
  set wr_vecnames
  wrdata thdamp.dat out
end
.endc
.end
