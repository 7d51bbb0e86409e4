* test decode: net read and never driven
.subckt dec a b y vdd vss
XA1 y a m vdd vss tc_and2
XA2 w b a vdd vss tc_and2
.ends dec
