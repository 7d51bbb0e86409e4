* tahr-gain model: OTA slew

* supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 {0.6 + 0}
ib vdd ibias dc {10u + 0}
xbias ibias nb vdd 0 bias

* 1.2 V differential step with a 2 ns edge
vid id 0 pwl 0 -0.6 1u -0.6 1.002u 0.6
esp sp vcm id 0 0.5
esn sn vcm id 0 -0.5

* inverting unity gain; R over C as the input branch, so the divider is flat
cip sp gp 1p
rip sp gp 1meg
cfp outn gp 1p
rfp outn gp 1meg
cin sn gn 1p
rin sn gn 1meg
cfn outp gn 1p
rfn outp gn 1meg

x1 gp gn outp outn cmc nb vdd 0 ota
xcm outp outn vcm cmc nb vdd 0 cmfb

* closed-loop load per output, as in the open-loop run
cop outp 0 4.1p
con outn 0 4.1p

.control
save v(outp) v(outn)
set wr_singlescale
set wr_vecnames
tran 1n 3u 0 1n
let vod = v(outp) - v(outn)
wrdata slew.dat vod
.endc
.end
