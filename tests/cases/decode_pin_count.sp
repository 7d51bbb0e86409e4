* test decode: pin count
.subckt dec a b y vdd vss
XA1 y a b vdd tc_and2
.ends dec
