* tahr-gain model: model overload
.param code=3 vos=0
.include $ROOT/model/instance.sp
.include model.lib
.include $ROOT/model/overdrive.sp

* supply on from the start
vdd vdd 0 {vdd}

* gates at vcm, where the transistors' reset leaves them, vos apart so the outputs start at balance
* The model has no reset. From its operating point the gates would start where the gate
* current holds them without signal, which the transistors reach only after about 100 ms.
.ic v(x1.gp)={0.6 - vos / 2} v(x1.gn)={0.6 + vos / 2}

.control
pre_osdi tahr_gain.osdi
save v(outp) v(outn)
set wr_singlescale
set wr_vecnames
tran 0.1u 300u 0 0.1u
let outp = v(outp)
let outn = v(outn)
wrdata overload_model.dat outp outn
.endc
.end
