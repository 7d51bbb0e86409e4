* tahr-gain model in the IP's place
.subckt tahr_gain inp inn outp outn vcm ibias g1 g0 rst vdd vss
n1 inp inn outp outn vcm ibias g1 g0 rst vdd vss tahr_gain_model
.ends tahr_gain
