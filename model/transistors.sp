* tahr-gain model: transistor closed loop
.param code=3
.include $ROOT/bench/acfix.sp

.control
save v(outp) v(outn) v(sp) v(sn) v(x1.xc.rsv) v(x1.xc.rsf)
set wr_singlescale
set wr_vecnames

* operating point with the reset released
op
let vmid = (v(outp) + v(outn)) / 2
echo "transistors: outputs $&v(outp) $&v(outn), rsv $&v(x1.xc.rsv), rsf $&v(x1.xc.rsf)"
if v(x1.xc.rsv) gt 0.3 or v(x1.xc.rsf) gt 0.3 or vmid lt 0.55 or vmid gt 0.65
  echo "transistors: no working operating point, no data"
  quit 1
end
let outp = v(outp)
let outn = v(outn)
wrdata transistors_op.dat outp outn

* sweep
ac dec 20 0.1 100meg
let out = v(outp) - v(outn)
let in = v(sp) - v(sn)
wrdata transistors_ac.dat out in
.endc
.end
