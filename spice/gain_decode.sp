* tahr-gain gain decode
.subckt gain_decode g1 g0 rsf en0 en1 en2 en3 vdd vss

* run enable, low during reset so the bank parks every section on vcm
XIR en0 rsf vdd vss sg13g2_inv_1

* section enables
XO1 any g1 g0 vdd vss sg13g2_or2_1
XA1 en1 any en0 vdd vss sg13g2_and2_1
XA2 en2 g1 en0 vdd vss sg13g2_and2_1
XA3 en3 g1 g0 en0 vdd vss sg13g2_and3_1
.ends gain_decode
