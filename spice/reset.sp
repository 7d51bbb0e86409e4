* tahr-gain reset sequencer
* Every node driven by less than a microampere carries a kit capacitor, and no loop
* regenerates faster than its capacitor slews: a fast flip of a few-fF node in one long
* time step stopped the solver with a NaN (see the design failures, NaN at reset edges).
.subckt reset rst vcm nb rsv rsvb rsf rsfb vdd vss

* bias reference
XMR  pd nb vss vss sg13_lv_nmos w=0.6u l=8u      ; ~0.4 uA; long l holds it within 3% over corners
XMPD pd pd vdd vdd sg13_lv_pmos w=1u l=2u        ; mirror master, long l for matching
XCPD pd vdd cap_cmim w=8u l=8u                   ; 0.1 pF: pd follows vdd while the bias is absent

* supply detector: divider onto XMNS at its zero-TC current density
* trips where vdd * R2 / (R1 + R2) reaches the vgs of XMNS at the pull-up current
XRH  vdd dh vss rhigh w=0.5u l=5u b=3                ; hysteresis part of R1, shorted once vdd is good
XR1  dh dx vss rhigh w=0.5u l=36u b=9                ; R1, ~1.1 Mohm
XR2  dx vss vss rhigh w=0.5u l=40u b=9               ; R2, ~1.2 Mohm; ~0.5 uA through the divider at 1.2 V
XCX  dx vss cap_cmim w=8u l=8u                   ; 0.1 pF: 0.1 us with the divider, slows the hysteresis loop
XMPS ys pd vdd vdd sg13_lv_pmos w=1u l=2u        ; pull-up, 1:1 of the reference
XMNS ys dx vss vss sg13_lv_nmos w=0.5u l=10u     ; zero-TC near 10 uA per square: vgs 0.40 to 0.48 V over corners
XCYS ys vdd cap_cmim w=8u l=8u                   ; 0.1 pF: ys starts high with vdd, slews at 5 V/us
XIS  sok ys vdd vss sg13g2_inv_1
XISB sokb sok vdd vss sg13g2_inv_1
XMSH dh sokb vdd vdd sg13_lv_pmos w=0.3u l=1u    ; shorts XRH once vdd is good: ~4% lower falling trip

* vcm detector
XMPV yv pd vdd vdd sg13_lv_pmos w=0.5u l=2u      ; 0.2 uA pull-up
XMNV yv vcm vss vss sg13_lv_nmos w=0.15u l=8u    ; trips at vcm ~0.47 V tt, 0.55 V ss cold
XCYV yv vdd cap_cmim w=8u l=8u                   ; 0.1 pF: yv starts high with vdd
XIV  vok yv vdd vss sg13g2_inv_1

* bias detector
XMPB zb vss vdd vdd sg13_lv_pmos w=0.15u l=40u   ; ~0.15 uA pull-up, needs no bias
XMNB zb nb vss vss sg13_lv_nmos w=1u l=2u        ; 2.5 uA with bias, 16x the pull-up
XCZB zb vdd cap_cmim w=8u l=8u                   ; 0.1 pF: zb starts high with vdd
XIB  bok zb vdd vss sg13g2_inv_1

* hold = any input bad
XIR  rstb rst vdd vss sg13g2_inv_1
XHN  hold sok vok bok rstb vdd vss sg13g2_nand4_1
XHI  ok hold vdd vss sg13g2_inv_1

* timer 1, phase A for 20 us more; rsv closes the gate-to-vcm switches
XMT1 m1 pd vdd vdd sg13_lv_pmos w=0.5u l=10u     ; ~40 nA charge current
XMS1 c1 hold m1 vdd sg13_lv_pmos w=0.3u l=0.13u  ; charge switch
XMD1 c1 hold vss vss sg13_lv_nmos w=0.3u l=0.13u ; fast discharge, < 10 ns
XCM1 m1 vdd cap_cmim w=4u l=4u                   ; 25 fF on the source node
XC1  c1 vss cap_cmim w=31u l=31u                 ; 1.44 pF: ~20 us to the comparator threshold
* comparator without positive feedback: c1 is monotonic while hold is low
XP1  s1 c1 vdd vdd sg13_lv_pmos w=0.3u l=2u      ; long l: gain of ~20, crowbar under 1 uA
XN1  s1 c1 vss vss sg13_lv_nmos w=0.3u l=2u
XCS1 s1 vss cap_cmim w=12u l=12u                 ; 0.2 pF: s1 slews in ~0.5 us
XT1  t1 s1 vdd vss sg13g2_inv_1
XO1  rsv t1 ok vdd vss sg13g2_nand2_1
XO2  rsvb rsv vdd vss sg13g2_inv_1

* timer 2, phase B for 10 us; rsf closes the gate-to-output switches
XMT2 m2 pd vdd vdd sg13_lv_pmos w=0.5u l=10u     ; ~40 nA charge current
XMS2 c2 rsv m2 vdd sg13_lv_pmos w=0.3u l=0.13u   ; charge switch
XMD2 c2 rsv vss vss sg13_lv_nmos w=0.3u l=0.13u  ; fast discharge
XCM2 m2 vdd cap_cmim w=4u l=4u                   ; 25 fF on the source node
XC2  c2 vss cap_cmim w=22u l=22u                 ; 0.73 pF: ~10 us
XP2  s2 c2 vdd vdd sg13_lv_pmos w=0.3u l=2u
XN2  s2 c2 vss vss sg13_lv_nmos w=0.3u l=2u
XCS2 s2 vss cap_cmim w=12u l=12u
XT2  t2 s2 vdd vss sg13g2_inv_1
XO3  rsf t2 rsvb vdd vss sg13g2_nand2_1
XO4  rsfb rsf vdd vss sg13g2_inv_1
.ends
