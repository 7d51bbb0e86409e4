* tahr-gain model in the IP's place
* The gates gp and gn are internal nodes, x1.gp and x1.gn in a deck.
.subckt tahr_gain inp inn outp outn vcm ibias g1 g0 rst vdd vss
n1 inp inn outp outn vcm ibias g1 g0 rst vdd vss gp gn tahr_gain_model
.ends tahr_gain
