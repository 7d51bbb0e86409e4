* tahr-gain bias reference
* 10 uA enters ibias; nb is the filtered mirror gate.
* Mirror rule: NMOS w=2u l=2u on nb sinks 5 uA, w=4u l=2u sinks 10 uA.
.subckt bias ibias nb vdd vss
* reference diode
XMREF ibias ibias vss vss sg13_lv_nmos w=4u l=2u ng=1  ; 10 uA, long L for mirror accuracy
* gate filter, about 3 MHz
XRF ibias nb vss rppd w=0.5u l=24u b=3                 ; 50 kohm, no DC current
XCF nb vss cap_cmim w=25.8u l=25.8u                     ; 1 pF
.ends bias
