* tahr-gain transient fixture
.include $ROOT/spice/tahr_gain.sp

* bias current
ib vdd ibias dc {10u + 0}

x1 inp inn outp outn vcm ibias g1 g0 rst vdd 0 tahr_gain

* output loads
cop outp 0 2p
con outn 0 2p

* ADC model: track while clk is high, hold at each whole microsecond, then clear to vcm
vclk clk 0 pulse(0 1 {adc_start + 0.73u} 20n 20n 0.24u 1u)
* Smooth conductances, 1 kohm tracking above clk 0.85 V and 10 kohm clearing below 0.15 V.
* Hard sw switches stopped ngspice (timestep too small) at reset edges in the IP.
btp outp ap i = v(outp, ap) * 1m * (1 + tanh(50 * (v(clk) - 0.85))) / 2
bcp ap vcmr i = v(ap, vcmr) * 0.1m * (1 + tanh(50 * (0.15 - v(clk)))) / 2
cap ap 0 1p
btn outn an i = v(outn, an) * 1m * (1 + tanh(50 * (v(clk) - 0.85))) / 2
bcn an vcmr i = v(an, vcmr) * 0.1m * (1 + tanh(50 * (0.15 - v(clk)))) / 2
can an 0 1p
