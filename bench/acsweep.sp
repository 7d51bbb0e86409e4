* tahr-gain small-signal sweep
.control
save v(outp) v(outn) v(sp) v(sn) v(x1.xc.rsv) v(x1.xc.rsf)
op
let vmid = (v(outp) + v(outn)) / 2
echo "ac: outputs $&v(outp) $&v(outn), rsv $&v(x1.xc.rsv), rsf $&v(x1.xc.rsf)"
if v(x1.xc.rsv) gt 0.3 or v(x1.xc.rsf) gt 0.3 or vmid lt 0.55 or vmid gt 0.65
  echo "ac: no working operating point, no data"
else
  echo "ac: sweep 0.1 Hz to 100 MHz"
  ac dec 20 0.1 100meg
  let out = v(outp) - v(outn)
  let in = v(sp) - v(sn)
  set wr_singlescale
  set wr_vecnames
  wrdata ac.dat out in
end
.endc
