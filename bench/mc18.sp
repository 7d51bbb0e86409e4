* tahr-gain mismatch sample at 18 dB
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
save v(sp) v(sn) v(outp) v(outn) v(x1.xc.rsf) v(x1.xc.rsv)
* A 20 ns step limit: with 100 ns, and with 50 ns on the redrawn leak cell, slow_cold samples
* stopped at the reset release (Design failures, Reset).
tran 0.2u 200u 0 0.02u uic

* offset is held from the reset release, so the reset must be open first
meas tran rsf_end find v(x1.xc.rsf) at=95u
meas tran rsv_end find v(x1.xc.rsv) at=95u
if rsf_end gt 0.1 or rsv_end gt 0.1
  echo "mc18: reset still closed at 95 us, no figure"
else
  * uniform grid; the step limit can leave two steps that print with one time
  let outp = v(outp)
  let outn = v(outn)
  let out = v(outp) - v(outn)
  let in = v(sp) - v(sn)
  linearize outp outn out in
  set wr_singlescale
  set wr_vecnames
  wrdata mc18.dat outp outn out in
end
.endc
.end
