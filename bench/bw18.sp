* tahr-gain bandwidth at 18 dB
.param code=3
.include $ROOT/bench/acfix.sp

.control
save v(outp) v(outn) v(sp) v(sn) v(x1.rsv) v(x1.rsf)
op
let vmid = (v(outp) + v(outn)) / 2
echo "bw18: outputs $&v(outp) $&v(outn), rsv $&v(x1.rsv), rsf $&v(x1.rsf)"
if v(x1.rsv) gt 0.3 or v(x1.rsf) gt 0.3 or vmid lt 0.55 or vmid gt 0.65
  echo "bw18: no working operating point, no figure"
else
  ac dec 20 100 100meg
  let out = v(outp) - v(outn)
  let vin = v(sp) - v(sn)
  set wr_vecnames
  set wr_singlescale
  wrdata bw18.dat out vin
end
.endc
.end
