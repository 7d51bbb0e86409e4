* tahr-gain 10 kHz sine at 18 dB through the ADC model
.param adc_start=0
.include $ROOT/bench/tranfix.sp

* supplies and references
vdd vdd 0 pwl 0 0 10u {vdd}
vcmr vcmr 0 {0.6 + 0}
rcm vcmr vcm 100
ccm vcm 0 10p

* 0.15 Vpp differential in, 1.2 Vpp out at code 3
vsp sp vcmr sin(0 37.5m 10k)
esn sn vcmr sp vcmr -1
rip sp inp 1k
rin sn inn 1k

* gain code 3, rst low
vg1 g1 0 pwl 0 0 10u {vdd}
vg0 g0 0 pwl 0 0 10u {vdd}
vrst rst 0 {0 + 0}

.control
save v(sp) v(sn) v(ap) v(an) v(x1.xc.rsf)
tran 1u 300u 0 1u uic

* reset open 3 us before the fit window
meas tran rsf_open find v(x1.xc.rsf) at=97u
if rsf_open gt 0.1
  echo "reset still closed at 97 us"
else
  * samples held at every whole microsecond
  let in = v(sp) - v(sn)
  let out = v(ap) - v(an)
  linearize in out
  set wr_singlescale
  set wr_vecnames
  wrdata tran18.dat in out
end
.endc
.end
