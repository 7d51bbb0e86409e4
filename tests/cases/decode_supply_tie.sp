* test decode: signal pin on a supply
.subckt dec a b y vdd vss
XA1 y a vdd vdd vss tc_and2
.ends dec
