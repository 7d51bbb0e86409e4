* test decode: no .ends
.subckt dec a y vdd vss
XI1 y a vdd vss tc_inv
