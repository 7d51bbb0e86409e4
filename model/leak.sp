* tahr-gain model: leak conductance

* supply, bias current and references
vdd vdd 0 {vdd}
ib vdd ibias dc {10u + 0}
vcm vcm 0 {0.6 + 0}
xbias ibias nb vdd 0 bias
xlb vcm vbl nbl nb vdd 0 leak_bias

* one leak cell at the operating point, reset open; the output side moves
vg g 0 dc {0.6 + 0}
vo o 0 dc {0.6 + 0} ac 1
vrsf rsf 0 {0 + 0}
xleak g o vbl vcm nbl rsf vdd vdd 0 qfg_leak

.control
save vg#branch
set wr_singlescale
set wr_vecnames
op
ac dec 5 0.01 100
let ig = -vg#branch
wrdata leak_ac.dat ig
.endc
.end
