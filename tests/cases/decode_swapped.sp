* test decode: one cell with its supplies swapped
.subckt dec a b r y z vdd vss
XI1 n r vdd vss tc_inv
XO1 m a b vss vdd tc_or2
XA1 y m n vdd vss tc_and2
XA2 z a n vdd vss tc_and2
.ends dec
