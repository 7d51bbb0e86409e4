* tahr-gain bias reference
.subckt bias ibias nb vdd vss

* reference diode; an NMOS of 2/2 um on nb sinks 5 uA
XMREF ibias ibias vss vss sg13_lv_nmos w=4u l=2u ng=1  ; 10 uA, long L for mirror accuracy
* gate filter, about 3 MHz
XRF ibias nb vss rppd w=0.5u l=24u b=3                 ; 50 kohm, no DC current
XCF nb vss cap_cmim w=25.8u l=25.8u                     ; 1 pF
.ends bias
