* test decode: continuation, comment and inline comment
.subckt other a y vdd vss
Xi y a vdd vss tc_inv
.ends other

.subckt dec a b r y z vdd vss
* run enable
XI1 n r vdd vss tc_inv ; inverter
XO1 m a b
+ vdd vss tc_or2
XA1 y m n vdd vss tc_and2
XA2 z a n vdd vss tc_and2
.ends dec
