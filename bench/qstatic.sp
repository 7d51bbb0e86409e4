* tahr-gain gate node under a sustained signal, quasi-static
.param code=3
.include $ROOT/spice/tahr_gain.sp
.include $ROOT/bench/acdrive.sp

* gate holds
* Each gate is pinned at DC only (1e12 H), to vgc + vd/2 and vgc - vd/2. Sweeping vd moves
* the outputs over their swing through the OTA, and the hold currents are the net DC
* currents that the leak stacks and the gate itself draw at each output level. With vfb at
* 1, vd follows the outputs with a gain of 100, within 30 mV, and closes the loop, so the
* operating point has outputs balanced within a hundredth of the input offset; with vfb at
* 0, vd is vsw. Without the limit, the solver found outputs at the rail with vd at -47 V;
* with a gain of 1000 it failed at some gate levels of some slow_cold samples.
vgc gc0 0 {0.6 + 0}
vsw sw 0 {0 + 0}
vfb fb 0 {1 + 0}
bgd gd 0 v = v(sw) * v(fh) - (v(fb) + v(fc)) * 30m * tanh((v(outp) - v(outn)) / 300u)
+ + v(lo) * v(fn) + v(hi) * v(fp)
bhp hp 0 v = v(gc) + v(gd) / 2
bhn hn 0 v = v(gc) - v(gd) / 2

* one path through every gate level
* A single dc sweep of vt walks the loop, the gate common mode and vd through all 13 levels
* from 0.5 to 0.65 V, so each point starts from the last. From vt -2 to 0 the path closes
* the loop (fc) as the crossing does, then hands vd over to vsw (fh). Each level then takes
* five units of vt: the common mode moves to the level (gc), vd runs out to its low end and
* back (fn), then out to its high end and back (fp). lo and hi are the two ends less the
* crossing. ngspice's pwl runs on past its first and last points, so each starts at -2 and
* ends at 65. At vt 0 the path's sources add nothing, for the runs before the path.
vt t 0 0
bfc fc 0 v = pwl(v(t), -2, 10m, -1, 1, 0, 0, 65, 0)
bfh fh 0 v = pwl(v(t), -2, 0, -1, 0, 0, 1, 65, 1)
vlo lo 0 0
vhi hi 0 0
bgc gc 0 v = v(gc0) + pwl(v(t), -2, 0, 0, 0, 1, -100m, 5, -100m, 6, -87.5m, 10, -87.5m, 11, -75m,
+ 15, -75m, 16, -62.5m, 20, -62.5m, 21, -50m, 25, -50m, 26, -37.5m, 30, -37.5m, 31, -25m,
+ 35, -25m, 36, -12.5m, 40, -12.5m, 41, 0, 45, 0, 46, 12.5m, 50, 12.5m, 51, 25m, 55, 25m,
+ 56, 37.5m, 60, 37.5m, 61, 50m, 65, 50m)
bfn fn 0 v = pwl(v(t), -2, 0, 0, 0, 1, 0, 2, 1, 3, 0, 6, 0, 7, 1, 8, 0, 11, 0, 12, 1, 13, 0, 16, 0,
+ 17, 1, 18, 0, 21, 0, 22, 1, 23, 0, 26, 0, 27, 1, 28, 0, 31, 0, 32, 1, 33, 0, 36, 0, 37, 1,
+ 38, 0, 41, 0, 42, 1, 43, 0, 46, 0, 47, 1, 48, 0, 51, 0, 52, 1, 53, 0, 56, 0, 57, 1, 58, 0,
+ 61, 0, 62, 1, 63, 0, 65, 0)
bfp fp 0 v = pwl(v(t), -2, 0, 0, 0, 3, 0, 4, 1, 5, 0, 8, 0, 9, 1, 10, 0, 13, 0, 14, 1, 15, 0, 18, 0,
+ 19, 1, 20, 0, 23, 0, 24, 1, 25, 0, 28, 0, 29, 1, 30, 0, 33, 0, 34, 1, 35, 0, 38, 0, 39, 1,
+ 40, 0, 43, 0, 44, 1, 45, 0, 48, 0, 49, 1, 50, 0, 53, 0, 54, 1, 55, 0, 58, 0, 59, 1, 60, 0,
+ 63, 0, 64, 1, 65, 0)
lgp x1.xc.gp hp 1e12
lgn x1.xc.gn hn 1e12

* reset released: charged timer capacitors
vhc1 x1.xc.xrst.c1 0 {vdd}
vhc2 x1.xc.xrst.c2 0 {vdd}

* one unit capacitor of the corner, for Cf
vcu cu 0 dc 0 ac 1
xcu cu 0 cap_cmim w=25.8u l=25.8u

* gmin stays at ngspice's default here
* ngspice puts gmin across its diodes, and no diode is in this netlist: the gates' figures
* did not move between gmin of 1e-12 and 1e-15 (gatei's currents, and this bench's shift and
* THD at slow_hot and fast_hot agree to 5 uV and 0.01 dB). qfgdc and gatei take the
* gate-node budget at 1e-15, with the wells' diodes.

.control
save v(outp) v(outn) v(gd) v(gc) v(x1.xc.gp) v(x1.xc.gn) lgp#branch lgn#branch vcu#branch

* two tries, the second at half the steps
* A sweep point that fails to converge restarts from a fresh operating point, which may fall
* back to a transient that leaves the 1e12 H holds open and the circuit in another state. The
* checks below catch that state.
let tries = 0
let found = 0
while found eq 0
let tries = tries + 1
if tries gt 2
  echo "qstatic: no try passed its checks, no figure"
  quit 1
end
if tries eq 1
  set stepc = 10m
  set stept = 2.5m
  set ppuv = 400
else
  set stepc = 2.5m
  set stept = 1.25m
  set ppuv = 800
  echo "qstatic: second try, steps $stepc and $stept"
end
alter vfb = 1
alter vsw = 0
alter vlo = 0
alter vhi = 0

* crossing: the loop closed through vd
* A fresh operating point at the full loop gain failed for one slow_cold sample, and one
* that falls back to a transient leaves the 1e12 H holds open. So the loop gain rises from 1
* to 100 in a dc sweep of vfb, each point starting from the last, and the last point must
* have held gates and balanced outputs. The solver's tolerance on a 0.6 V node is about
* 60 uV; a fallback leaves the gates tens of millivolts off their hold.
dc vfb 10m 1 $stepc
let last = length(v(gd)) - 1
set lastv = "$&last"
let vd0 = v(gd)[$lastv]
let apart = abs(v(outp)[$lastv] - v(outn)[$lastv])
let slip = abs(v(gd)[$lastv] - v(x1.xc.gp)[$lastv] + v(x1.xc.gn)[$lastv])
set good = 1
if apart gt 1m or slip gt 100u
  echo "qstatic: with the loop closed the outputs sit $&apart V apart and the gates $&slip V off their hold"
  set good = 0
end

if $good eq 1
set vd0v = "$&vd0"
let ilp0 = -lgp#branch[$lastv]
let iln0 = -lgn#branch[$lastv]
set ilp0v = "$&ilp0"
set iln0v = "$&iln0"
let lo1 = vd0 - 1m
let hi1 = vd0 + 1m
set lo1v = "$&lo1"
set hi1v = "$&hi1"
echo "qstatic: outputs cross at vd = $vd0v V"

* feedback capacitance, at the crossing with the loop open
alter vfb = 0
alter vsw = $vd0v
ac lin 1 1meg 1meg
let cf = abs(imag(vcu#branch)) / (2 * pi * 1e6)
let cf_pf = cf * 1e12
print cf_pf
set cfval = "$&cf"

* sweep span: where outp - outn reaches 0.8 V either way, or 98 % of where it rails
* The outputs rail about 1 mV either side. On the rail the solver found two states 19 mV
* apart for one slow_cold sample, so the sweeps stop short of it. Full scale is 0.6 V; a
* slow_cold sample needed 0.706 V for its 105 mV of offset.
dc vsw $vd0v $lo1v -2.5u
let vout = v(outp) - v(outn)
let vend = vecmin(vout)
let level = -0.8
if vend gt -0.816
  let level = 0.98 * vend
end
set levelv = "$&level"
meas dc lo when vout=$levelv
set lov = "$&lo"
dc vsw $vd0v $hi1v 2.5u
let vout = v(outp) - v(outn)
let vend = vecmax(vout)
let level = 0.8
if vend lt 0.816
  let level = 0.98 * vend
end
set levelv = "$&level"
meas dc hi when vout=$levelv
set hiv = "$&hi"
echo "qstatic: sweeps from $lov to $hiv V"

* fine sweeps, one path
* Without mismatch the gates settle from 0.56 to 0.63 V at every corner, with or without
* signal. Each level's two halves start at the crossing and are written one after the other:
* a sweep that starts on a rail failed for some slow_cold samples. A path that started open
* at the crossing fell back to a transient there for one sample and kept a state whose
* currents were 3 pA off a fresh solution at the same voltages.
let dlo = ($lov) - ($vd0v)
let dhi = ($hiv) - ($vd0v)
set dlov = "$&dlo"
set dhiv = "$&dhi"
alter vlo = $dlov
alter vhi = $dhiv
alter vfb = 0
alter vsw = $vd0v
dc vt -2 65 $stept
* The path's first point is a fresh operating point, and a fallback there leaves it off its
* hold; the next point, solved from it, holds again, and vt 0 checks the state below.
let slipall = abs(v(gd) - v(x1.xc.gp) + v(x1.xc.gn))
let nlast = length(slipall) - 1
set nlastv = "$&nlast"
let slip = vecmax(slipall[1,$nlastv])
if slip gt 100u
  echo "qstatic: on the path the gates sit up to $&slip V off their hold"
  set good = 0
end
end

* the path at vt 0 against the crossing, the same point solved apart
* A path in a wrong state gave hold currents 3 pA off.
if $good eq 1
let at0 = 2 * $ppuv
set at0v = "$&at0"
let dilp = abs(-lgp#branch[$at0v] - ($ilp0v))
let diln = abs(-lgn#branch[$at0v] - ($iln0v))
echo "qstatic: path at the crossing against the crossing's own solution: $&dilp A and $&diln A"
if dilp gt 50f or diln gt 50f
  echo "qstatic: the path's hold currents are off the crossing's"
  set good = 0
end
end
if $good eq 1
  let found = 1
end
end

* each half into a plot of its own, for wrdata's single scale
set path = $curplot
let vdall = v(gd)
let outpall = v(outp)
let outnall = v(outn)
let ilpall = -lgp#branch
let ilnall = -lgn#branch
set wr_singlescale
set wr_vecnames
let k = 0
foreach level 0.5 0.5125 0.525 0.5375 0.55 0.5625 0.575 0.5875 0.6 0.6125 0.625 0.6375 0.65
  foreach half 1 3
    let first = $ppuv * (5 * k + $half + 2)
    let last = first + $ppuv
    set firstv = "$&first"
    set lastv = "$&last"
    setplot new
    let vd = {$path}.vdall[$firstv,$lastv]
    let vgc = vd * 0 + $level
    let outp = {$path}.outpall[$firstv,$lastv]
    let outn = {$path}.outnall[$firstv,$lastv]
    let ilp = {$path}.ilpall[$firstv,$lastv]
    let iln = {$path}.ilnall[$firstv,$lastv]
    let cf = vd * 0 + $cfval
    wrdata qs.dat vd vgc outp outn ilp iln cf
    unset wr_vecnames
    set appendwrite
    setplot $path
  end
  echo "qstatic: vgc = $level V written"
  let k = k + 1
end
.endc
.end
