* tahr-gain model: gate node under a sustained signal, quasi-static
.param code=3 cf=1p

* the model in the transistors' place, in the fixture of bench/qstatic.sp
.include $ROOT/model/instance.sp
.include model.lib
.include $ROOT/bench/acdrive.sp

* gate holds, as bench/qstatic.sp
vgc gc 0 {0.6 + 0}
vgd gd 0 {0 + 0}
bhp hp 0 v = v(gc) + v(gd) / 2
bhn hn 0 v = v(gc) - v(gd) / 2
lgp x1.gp hp 1e12
lgn x1.gn hn 1e12

* picoampere budget, as bench/qstatic.sp
.option gmin=1e-15
.csparam cf_model={cf}

.control
pre_osdi tahr_gain.osdi
save v(outp) v(outn) v(gd) lgp#branch lgn#branch

* coarse sweep: where the outputs cross
dc vgd -30m 30m 0.1m
let vout = v(outp) - v(outn)
meas dc vd0 when vout=0
let lo = vd0 - 0.7m
let hi = vd0 + 0.7m
set lov = "$&lo"
set hiv = "$&hi"
echo "model qstatic: outputs cross at vd = $&vd0 V"

* fine sweeps at each gate common mode, the levels of bench/qstatic.sp
set wr_singlescale
set wr_vecnames
foreach level 0.55 0.5625 0.575 0.5875 0.6 0.6125 0.625 0.6375 0.65
  alter vgc = $level
  dc vgd $lov $hiv 2.5u
  let vd = v(gd)
  let vgc = vd * 0 + $level
  let outp = v(outp)
  let outn = v(outn)
  let ilp = -lgp#branch
  let iln = -lgn#branch
  let cf = vd * 0 + $&cf_model
  wrdata qs_model.dat vd vgc outp outn ilp iln cf
  unset wr_vecnames
  set appendwrite
  echo "model qstatic: vgc = $level V written"
end
.endc
.end
