* tahr-gain closed-loop gain at 1 kHz
.param code=3
.include $ROOT/bench/acfix.sp

.control
save v(outp) v(outn) v(sp) v(sn) v(x1.rsv) v(x1.rsf)
op
let vmid = (v(outp) + v(outn)) / 2
echo "gain: outputs $&v(outp) $&v(outn), rsv $&v(x1.rsv), rsf $&v(x1.rsf)"
if v(x1.rsv) gt 0.3 or v(x1.rsf) gt 0.3 or vmid lt 0.55 or vmid gt 0.65
  echo "gain: no working operating point, no figure"
else
  ac dec 20 100 10k
  let out = v(outp) - v(outn)
  let in = v(sp) - v(sn)
  set wr_singlescale
  set wr_vecnames
  wrdata gain_ac.dat out in
end
.endc
.end
