* tahr-gain output common-mode feedback
.subckt cmfb outp outn vcm cmc nb vdd vss

* sense network
XRSP outp vs vss rhigh w=0.5u l=50u b=13               ; 2.1 Mohm, costs <5% diff gain
XRSN outn vs vss rhigh w=0.5u l=50u b=13               ; 2.1 Mohm, matched to XRSP
XCSP outp vs cap_cmim w=8.2u l=8.2u                    ; 0.1 pF, lead zero near 0.8 MHz
XCSN outn vs cap_cmim w=8.2u l=8.2u                    ; 0.1 pF
* error pair
XM1 cmc vs ct vss sg13_lv_nmos w=4u l=1u ng=1          ; 5 uA, moderate gm limits CM loop gain
XM2 cd vcm ct vss sg13_lv_nmos w=4u l=1u ng=1          ; 5 uA, matched to XM1
XM0 ct nb vss vss sg13_lv_nmos w=4u l=2u ng=1          ; 10 uA tail, 1x bias reference
* PMOS diodes; cmc falls as the output common mode rises
XM3 cmc cmc vdd vdd sg13_lv_pmos w=8u l=2u ng=2        ; 5 uA, unit of OTA controlled load
XM4 cd cd vdd vdd sg13_lv_pmos w=8u l=2u ng=2          ; balances XM3
.ends cmfb
