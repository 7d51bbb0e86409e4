* tahr-gain model: gate network capacitances

* supplies and references
vdd vdd 0 {vdd}
ib vdd ibias dc {10u + 0}
vcm vcm 0 {0.6 + 0}
xbias ibias nb vdd 0 bias
xlb vcm vbl nbl nb vdd 0 leak_bias

* gain code from the row parameter, reset open
vcode code 0 {code}
vg1 g1 0 {vdd * floor(code / 2)}
vg0 g0 0 {vdd * (code - 2 * floor(code / 2))}
vrsf rsf 0 {0 + 0}
vrsfb rsfb 0 {vdd}
vrsv rsv 0 {0 + 0}
vrsvb rsvb 0 {vdd}
xdec g1 g0 rsf en0 en1 en2 en3 vdd 0 gain_decode

* one side's bank and leak cell; the gate node moves, every other pin is held
vin in 0 {0.6 + 0}
vbcm bcm 0 {0.6 + 0}
vfb fb 0 {0.6 + 0}
vtop top 0 dc {0.6 + 0} ac 1
xbank in bcm top fb en0 en1 en2 en3 rsv rsvb vdd 0 capbank
xleak top fb vbl vcm nbl rsf rsfb vdd 0 qfg_leak

.control
save vtop#branch vin#branch vbcm#branch vfb#branch
set wr_singlescale
set wr_vecnames
op
ac dec 10 10k 10meg
let itop = -vtop#branch
let iin = vin#branch
let icm = vbcm#branch
let ifb = vfb#branch
wrdata network_ac.dat itop iin icm ifb
.endc
.end
