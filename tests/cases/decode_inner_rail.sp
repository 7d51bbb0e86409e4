* test decode: a cell powered from a net that is not a port
.subckt dec a b r y z vdd vss
XI1 n r vdd vss tc_inv
XO1 m a b vdd vss tc_or2
XA1 y m n vddi vss tc_and2
XA2 z a n vdd vss tc_and2
.ends dec
