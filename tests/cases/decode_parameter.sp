* test decode: cell parameter
.subckt dec a b y vdd vss
XA1 y a b vdd vss tc_and2 w=1u
.ends dec
