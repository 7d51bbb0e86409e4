* tahr-gain model: transistor overload
.param code=3
.include $ROOT/spice/tahr_gain.sp
.include $ROOT/model/overdrive.sp

* supply ramp; the reset runs at power-up and releases near 40 us
vdd vdd 0 pwl 0 0 10u {vdd}

.control
save v(outp) v(outn) v(x1.xc.rsf)
set wr_singlescale
set wr_vecnames
tran 0.1u 300u 0 0.1u uic
meas tran rsf_open find v(x1.xc.rsf) at=90u
if rsf_open gt 0.1
  echo "overload: reset still closed at 90 us, no data"
  quit 1
end
let outp = v(outp)
let outn = v(outn)
wrdata overload_transistors.dat outp outn
.endc
.end
