* tahr-gain model overload drive and load

* references
vcmr vcmr 0 {0.6 + 0}
rcm vcmr vcm 100
ccm vcm 0 10p
ib vdd ibias dc {10u + 0}

* gain code 3, rst low
vcode code 0 {code}
vg1 g1 0 {vdd * floor(code / 2)}
vg0 g0 0 {vdd * (code - 2 * floor(code / 2))}
vrst rst 0 {0 + 0}

* inputs at vcm +/- 0.15 V, 0.3 V differential, from 100 to 150 us, 0.1 us edges
vsp sp vcmr pwl 0 0 100u 0 100.1u 0.15 150u 0.15 150.1u 0
esn sn vcmr sp vcmr -1
rip sp inp 1k
rin sn inn 1k

x1 inp inn outp outn vcm ibias g1 g0 rst vdd 0 tahr_gain

* load and ADC sampling capacitor in track
cop outp 0 2p
con outn 0 2p
rap outp ap 1k
ran outn an 1k
cap ap vcm 1p
can an vcm 1p
