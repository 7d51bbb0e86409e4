* tahr-gain model: leak stack

* supply, bias current and references
vdd vdd 0 {vdd}
ib vdd ibias dc {10u + 0}
vcm vcm 0 {0.6 + 0}
xbias ibias nb vdd 0 bias
xlb vcm vbl nbl nb vdd 0 leak_bias

* three leak cells on one output, gates at vcm and 50 mV either side, reset open
vo o 0 dc {0.6 + 0} ac 1
vrsf rsf 0 {0 + 0}
vg g 0 dc {0.6 + 0}
xleak g o vbl vcm nbl rsf vdd vdd 0 qfg_leak
vgl gl 0 dc {0.55 + 0}
xlow gl o vbl vcm nbl rsf vdd vdd 0 qfg_leak
vgh gh 0 dc {0.65 + 0}
xhigh gh o vbl vcm nbl rsf vdd vdd 0 qfg_leak

* the same cells with no voltage across them: junction currents on the gate alone
vjg jg 0 dc {0.6 + 0}
vjgo jgo 0 dc {0.6 + 0}
xjunc jg jgo vbl vcm nbl rsf vdd vdd 0 qfg_leak
vjl jl 0 dc {0.55 + 0}
vjlo jlo 0 dc {0.55 + 0}
xjlow jl jlo vbl vcm nbl rsf vdd vdd 0 qfg_leak
vjh jh 0 dc {0.65 + 0}
vjho jho 0 dc {0.65 + 0}
xjhigh jh jho vbl vcm nbl rsf vdd vdd 0 qfg_leak

.control
save vg#branch vgl#branch vgh#branch vjg#branch vjl#branch vjh#branch
set wr_singlescale
set wr_vecnames

* small-signal conductance at the operating point
op
ac dec 5 0.01 100
let ig = -vg#branch
wrdata leak_ac.dat ig

* stack current from g to o over the output swing, junction currents taken off
dc vo 0.3 0.9 0.01
let imid = -vg#branch + vjg#branch
let ilow = -vgl#branch + vjl#branch
let ihigh = -vgh#branch + vjh#branch
wrdata leak_iv.dat imid ilow ihigh
.endc
.end
