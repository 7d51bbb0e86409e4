* tahr-gain model: amplitude sweep
.param code=3 vpp=1.2
.include $ROOT/model/instance.sp
.include model.lib
.include $ROOT/model/trandrive.sp

* 10 kHz sine for vpp differential at the nominal gain
vsp sp vcmr sin(0 {vpp / 4 / pow(2, code)} 10k)
esn sn vcmr sp vcmr -1

.control
pre_osdi tahr_gain.osdi
save v(outp) v(outn) v(sp) v(sn)
set wr_singlescale
set wr_vecnames
tran 0.1u 310u 0 0.1u
let out = v(outp) - v(outn)
let in = v(sp) - v(sn)
wrdata sweep.dat out in
.endc
.end
