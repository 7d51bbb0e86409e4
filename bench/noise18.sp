* tahr-gain input-referred noise at 18 dB
.param code=3
.include $ROOT/bench/acfix.sp
.option sparse

.control
op
let vmid = (v(outp) + v(outn)) / 2
echo "noise18: outputs $&v(outp) $&v(outn), rsv $&v(x1.xc.rsv), rsf $&v(x1.xc.rsf)"
if v(x1.xc.rsv) gt 0.3 or v(x1.xc.rsf) gt 0.3 or vmid lt 0.55 or vmid gt 0.65
  echo "noise18: no working operating point, no figure"
else
  * source resistors are noiseless, so this is the amplifier alone
  noise v(outp, outn) vsp dec 20 100 1meg
  setplot noise2
  * vsp alone is the whole differential input, so inoise is input-referred
  let vin_uvrms = inoise_total * 1e6
  print vin_uvrms
end
.endc
.end
