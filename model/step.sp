* tahr-gain model: step response
.param code=3 step=1
.include $ROOT/model/instance.sp
.include model.lib
.include $ROOT/model/trandrive.sp

* differential input steps for an output from 0 to -step / 2 at 1 us, then to +step / 2 at 3 us,
* 10 ns edges
.param half={step / 4 / pow(2, code)}
vsp sp vcmr pwl 0 0 1u 0 1.01u {-half} 3u {-half} 3.01u {half}
esn sn vcmr sp vcmr -1

.control
pre_osdi tahr_gain.osdi
save v(outp) v(outn) v(sp) v(sn)
set wr_singlescale
set wr_vecnames
tran 2n 5u 0 2n
let out = v(outp) - v(outn)
let in = v(sp) - v(sn)
wrdata step.dat out in
.endc
.end
