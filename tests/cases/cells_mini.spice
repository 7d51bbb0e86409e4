* test cell library: pin order only
.subckt tc_inv Y A VDD VSS
.ends tc_inv
.subckt tc_and2 X A B VDD VSS
.ends tc_and2
.subckt tc_or2 X A B
+ VDD VSS
.ends tc_or2
.subckt tc_nomodel Y A VDD VSS
.ends tc_nomodel
