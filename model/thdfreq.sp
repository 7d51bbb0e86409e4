* tahr-gain model: THD under a sustained sine
.param code=2 vpp=1.2 freq=1k gate=0.6 vos=0 step=1u settle=8m stop=12m
.include $ROOT/model/instance.sp
.include model.lib
.include $ROOT/model/trandrive.sp

* sine for vpp differential out at the nominal gain, starting at its peak
* A start at a zero crossing would leave the first half-period of leak current on Cf as a
* differential offset that only the leak itself removes, over hundreds of milliseconds.
vsp sp vcmr sin(0 {vpp / 4 / pow(2, code)} {freq} 0 0 90)
esn sn vcmr sp vcmr -1

* gates at their quasi-static level under this sine, from the script, vos apart, and outputs
* at their peaks, so that the feedback capacitors start with the charge of the sine's peak
.ic v(x1.gp)={gate - vos / 2} v(x1.gn)={gate + vos / 2} v(outp)={0.6 + vpp / 4} v(outn)={0.6 - vpp / 4}
.csparam step={step}
.csparam settle={settle}
.csparam stop={stop}

.control
pre_osdi tahr_gain.osdi
save v(outp) v(outn) v(x1.gp) v(x1.gn)
set wr_singlescale
set wr_vecnames
tran $&step $&stop $&settle $&step
let out = v(outp) - v(outn)
let gp = v(x1.gp)
let gn = v(x1.gn)
wrdata thdfreq.dat out gp gn
.endc
.end
