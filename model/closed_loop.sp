* tahr-gain model: closed loop
.param code=3 vos=0

* the model in the transistors' place
.include $ROOT/model/instance.sp
.include model.lib
.include $ROOT/bench/acdrive.sp

* gates held at DC only, at vcm as bench/acfix.sp holds the transistors'
* They sit vos apart about vcm, so that the OTA with its input offset vos stays at balance.
lgp x1.gp gphold 1e12
lgn x1.gn gnhold 1e12
vgphold gphold vcmr {-vos / 2}
vgnhold gnhold vcmr {vos / 2}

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
