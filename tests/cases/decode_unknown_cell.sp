* test decode: unknown cell
.subckt dec a b y vdd vss
XA1 y a b vdd vss tc_nand2
.ends dec
