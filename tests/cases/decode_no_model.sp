* test decode: cell without a model
.subckt dec a b y vdd vss
XA1 y a vdd vss tc_nomodel
.ends dec
