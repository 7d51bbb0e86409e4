* test decode: net driven twice
.subckt dec a b y vdd vss
XA1 y a b vdd vss tc_and2
XA2 y b a vdd vss tc_and2
.ends dec
