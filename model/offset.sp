* tahr-gain model: closed-loop offset
.param code=3
.include $ROOT/spice/tahr_gain.sp
.include $ROOT/bench/acdrive.sp

* reset held in phase B: timer 1 charged opens rsv, timer 2 empty keeps rsf closed, so each
* gate sits on its feedback output through the weak switch and the OTA has unity feedback
vhc1 x1.xc.xrst.c1 0 {vdd}
vhc2 x1.xc.xrst.c2 0 {0 + 0}

* start from the gates at vcm
* An operating point in phase B lands on the solution with every node at 0 V.
.ic v(x1.xc.gp)=0.6 v(x1.xc.gn)=0.6

.control
save v(outp) v(outn) v(x1.xc.rsv) v(x1.xc.rsf) v(vdd)
set wr_singlescale
set wr_vecnames
tran 0.1u 100u
meas tran outp_mid avg v(outp) from=70u to=80u
meas tran outn_mid avg v(outn) from=70u to=80u
meas tran outp_end avg v(outp) from=90u to=100u
meas tran outn_end avg v(outn) from=90u to=100u
meas tran rsv_end find v(x1.xc.rsv) at=100u
meas tran rsf_end find v(x1.xc.rsf) at=100u
let vmid = (outp_end + outn_end) / 2
let drift = abs((outp_end - outn_end) - (outp_mid - outn_mid))
echo "offset: outputs $&outp_end $&outn_end V, drift over the last 20 us $&drift V"
if rsv_end gt 0.3 or rsf_end lt v(vdd)[0] - 0.3 or vmid lt 0.55 or vmid gt 0.65
  echo "offset: reset not in phase B or no working operating point, no data"
  quit 1
end
if drift gt 1e-5
  echo "offset: outputs still moving, no data"
  quit 1
end
set traced = $curplot
setplot new
let outp = {$traced}.outp_end
let outn = {$traced}.outn_end
wrdata offset_op.dat outp outn
.endc
.end
