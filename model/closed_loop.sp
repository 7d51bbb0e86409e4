* tahr-gain model: closed loop
.param code=3

* the model in the transistors' place
.include $ROOT/model/instance.sp
.include model.lib
.include $ROOT/bench/acdrive.sp

.control
pre_osdi tahr_gain.osdi
save v(outp) v(outn) v(sp) v(sn)
set wr_singlescale
set wr_vecnames

* operating point
op
let vmid = (v(outp) + v(outn)) / 2
echo "model: outputs $&v(outp) $&v(outn)"
if vmid lt 0.55 or vmid gt 0.65
  echo "model: no working operating point, no data"
  quit 1
end
let outp = v(outp)
let outn = v(outn)
wrdata model_op.dat outp outn

* sweep, on the transistors' points
ac dec 20 0.1 100meg
let out = v(outp) - v(outn)
let in = v(sp) - v(sn)
wrdata model_ac.dat out in
.endc
.end
