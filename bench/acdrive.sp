* tahr-gain small-signal drive and load

* supplies and references
vdd vdd 0 {vdd}
vcmr vcmr 0 {0.6 + 0}
rcm vcmr vcm 100
ccm vcm 0 10p
ib vdd ibias dc {10u + 0}

* differential input through the source resistance
vsp sp vcm dc 0 ac 0.5
vsn sn vcm dc 0 ac 0.5 180
rip sp inp 1k noisy=0
rin sn inn 1k noisy=0

* gain code from the row parameter
vcode code 0 {code}
vg1 g1 0 {vdd * floor(code / 2)}
vg0 g0 0 {vdd * (code - 2 * floor(code / 2))}
vrst rst 0 {0 + 0}

x1 inp inn outp outn vcm ibias g1 g0 rst vdd 0 tahr_gain

* load and ADC sampling capacitor in track
cop outp 0 2p
con outn 0 2p
rap outp ap 1k
ran outn an 1k
cap ap vcm 1p
can an vcm 1p
