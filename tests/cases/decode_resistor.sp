* test decode: resistor among the cells
.subckt dec a b y vdd vss
XA1 y a b vdd vss tc_and2
R1 a b 1k
.ends dec
