* tahr-gain reset sequencer

* The logic here is long-channel gates, not standard cells. Every gate output carries a kit
* capacitor and slews in about 10 ns, and no loop regenerates faster than its capacitor.
* A standard cell switching on a slow detector or timer node stopped the solver with a NaN
* (see the design failures, Reset).
.subckt reset rst vcm nb rsv rsvb rsf rsfb vdd vss

* bias reference
XMR  pd nb vss vss sg13_lv_nmos w=0.6u l=8u      ; ~0.4 uA, long l holds it within 3% over corners
XMPD pd pd vdd vdd sg13_lv_pmos w=1u l=2u        ; mirror master, long l for matching
XCPD pd vdd cap_cmim w=8u l=8u                   ; 0.1 pF: pd follows vdd while the bias is absent

* supply detector: divider onto XMNS at its zero-TC current density
* trips where vdd * R2 / (R1 + R2) reaches the vgs of XMNS at the pull-up current
XRH  vdd dh vss rhigh w=0.5u l=5u b=3            ; hysteresis part of R1, shorted once vdd is good
XR1  dh dx vss rhigh w=0.5u l=36u b=9            ; R1, ~1.1 Mohm
XR2  dx vss vss rhigh w=0.5u l=40u b=9           ; R2, ~1.2 Mohm, ~0.5 uA through the divider at 1.2 V
XCX  dx vss cap_cmim w=8u l=8u                   ; 0.1 pF: 0.1 us with the divider, slows the hysteresis loop
XMPS ys pd vdd vdd sg13_lv_pmos w=1u l=2u        ; pull-up, 1:1 of the reference
XMNS ys dx vss vss sg13_lv_nmos w=0.5u l=10u     ; zero-TC near 10 uA per square: vgs 0.40 to 0.48 V over corners
XCYS ys vdd cap_cmim w=8u l=8u                   ; 0.1 pF: ys starts high with vdd, slews at 5 V/us
* sok = not ys
XPS1 sok ys vdd vdd sg13_lv_pmos w=0.3u l=1u
XNS1 sok ys vss vss sg13_lv_nmos w=0.3u l=1u
XCS1 sok vss cap_cmim w=4u l=4u                  ; 25 fF on each gate output
* sokb = not sok
XPS2 sokb sok vdd vdd sg13_lv_pmos w=0.3u l=1u
XNS2 sokb sok vss vss sg13_lv_nmos w=0.3u l=1u
XCS2 sokb vss cap_cmim w=4u l=4u
XMSH dh sokb vdd vdd sg13_lv_pmos w=0.3u l=1u    ; shorts XRH once vdd is good: lower falling trip

* vcm detector
XMPV yv pd vdd vdd sg13_lv_pmos w=0.5u l=2u      ; 0.2 uA pull-up
XMNV yv vcm vss vss sg13_lv_nmos w=0.15u l=8u    ; trips at vcm ~0.47 V tt, 0.55 V ss cold
XCYV yv vdd cap_cmim w=8u l=8u                   ; 0.1 pF: yv starts high with vdd
* vok = not yv
XPV1 vok yv vdd vdd sg13_lv_pmos w=0.3u l=1u
XNV1 vok yv vss vss sg13_lv_nmos w=0.3u l=1u
XCV1 vok vss cap_cmim w=4u l=4u

* bias detector
XMPB zb vss vdd vdd sg13_lv_pmos w=0.15u l=40u   ; ~0.15 uA pull-up, needs no bias
XMNB zb nb vss vss sg13_lv_nmos w=1u l=2u        ; 2.5 uA with bias, 16x the pull-up
XCZB zb vdd cap_cmim w=8u l=8u                   ; 0.1 pF: zb starts high with vdd
* bok = not zb
XPB1 bok zb vdd vdd sg13_lv_pmos w=0.3u l=1u
XNB1 bok zb vss vss sg13_lv_nmos w=0.3u l=1u
XCB1 bok vss cap_cmim w=4u l=4u

* rstb = not rst
XPR1 rstb rst vdd vdd sg13_lv_pmos w=0.3u l=1u
XNR1 rstb rst vss vss sg13_lv_nmos w=0.3u l=1u
XCR1 rstb vss cap_cmim w=4u l=4u

* hold = not (sok and vok and bok and rstb): any input bad
XPH1 hold sok vdd vdd sg13_lv_pmos w=0.3u l=1u
XPH2 hold vok vdd vdd sg13_lv_pmos w=0.3u l=1u
XPH3 hold bok vdd vdd sg13_lv_pmos w=0.3u l=1u
XPH4 hold rstb vdd vdd sg13_lv_pmos w=0.3u l=1u
XNH1 hold sok h1 vss sg13_lv_nmos w=1.2u l=1u    ; 4x wide for the stack of four
XNH2 h1 vok h2 vss sg13_lv_nmos w=1.2u l=1u
XNH3 h2 bok h3 vss sg13_lv_nmos w=1.2u l=1u
XNH4 h3 rstb vss vss sg13_lv_nmos w=1.2u l=1u
XCH1 hold vss cap_cmim w=4u l=4u
* ok = not hold
XPO1 ok hold vdd vdd sg13_lv_pmos w=0.3u l=1u
XNO1 ok hold vss vss sg13_lv_nmos w=0.3u l=1u
XCO1 ok vss cap_cmim w=4u l=4u

* timer 1, phase A for 20 us more; rsv closes the gate-to-vcm switches
XMT1 m1 pd vdd vdd sg13_lv_pmos w=0.5u l=10u     ; ~40 nA charge current
XMS1 c1 hold m1 vdd sg13_lv_pmos w=0.3u l=0.13u  ; charge switch
XMD1 c1 hold vss vss sg13_lv_nmos w=0.3u l=0.13u ; fast discharge, < 10 ns
XCM1 m1 vdd cap_cmim w=4u l=4u                   ; 25 fF on the source node
XC1  c1 vss cap_cmim w=31u l=31u                 ; 1.44 pF: ~20 us to the comparator threshold
* comparator without positive feedback: c1 is monotonic while hold is low
XP1  s1 c1 vdd vdd sg13_lv_pmos w=0.3u l=2u      ; long l: gain of ~20, crowbar under 1 uA
XN1  s1 c1 vss vss sg13_lv_nmos w=0.3u l=2u
XCC1 s1 vss cap_cmim w=12u l=12u                 ; 0.2 pF: s1 slews in ~0.5 us
* t1 = not s1
XPT1 t1 s1 vdd vdd sg13_lv_pmos w=0.3u l=1u
XNT1 t1 s1 vss vss sg13_lv_nmos w=0.3u l=1u
XCT1 t1 vss cap_cmim w=12u l=12u                 ; 0.2 pF: the release edge spans several time steps
* rsv = not (t1 and ok)
XPA1 rsv t1 vdd vdd sg13_lv_pmos w=0.3u l=1u
XPA2 rsv ok vdd vdd sg13_lv_pmos w=0.3u l=1u
XNA1 rsv t1 a1 vss sg13_lv_nmos w=0.6u l=1u
XNA2 a1 ok vss vss sg13_lv_nmos w=0.6u l=1u
XCA1 rsv vss cap_cmim w=8u l=8u                   ; 0.1 pF beside 30 fF of wiring
* rsvb = not rsv
XPA3 rsvb rsv vdd vdd sg13_lv_pmos w=0.3u l=1u
XNA3 rsvb rsv vss vss sg13_lv_nmos w=0.3u l=1u
XCA3 rsvb vss cap_cmim w=4u l=4u

* timer 2, phase B for 10 us; rsf closes the gate-to-output switches
XMT2 m2 pd vdd vdd sg13_lv_pmos w=0.5u l=10u     ; ~40 nA charge current
XMS2 c2 rsv m2 vdd sg13_lv_pmos w=0.3u l=0.13u   ; charge switch
XMD2 c2 rsv vss vss sg13_lv_nmos w=0.3u l=0.13u  ; fast discharge
XCM2 m2 vdd cap_cmim w=4u l=4u                   ; 25 fF on the source node
XC2  c2 vss cap_cmim w=22u l=22u                 ; 0.73 pF: ~10 us
XP2  s2 c2 vdd vdd sg13_lv_pmos w=0.3u l=2u
XN2  s2 c2 vss vss sg13_lv_nmos w=0.3u l=2u
XCC2 s2 vss cap_cmim w=12u l=12u
* t2 = not s2
XPT2 t2 s2 vdd vdd sg13_lv_pmos w=0.3u l=1u
XNT2 t2 s2 vss vss sg13_lv_nmos w=0.3u l=1u
XCT2 t2 vss cap_cmim w=12u l=12u                 ; 0.2 pF, as t1
* rsf = not (t2 and rsvb)
XPF1 rsf t2 vdd vdd sg13_lv_pmos w=0.3u l=1u
XPF2 rsf rsvb vdd vdd sg13_lv_pmos w=0.3u l=1u
XNF1 rsf t2 f1 vss sg13_lv_nmos w=0.6u l=1u
XNF2 f1 rsvb vss vss sg13_lv_nmos w=0.6u l=1u
XCF1 rsf vss cap_cmim w=8u l=8u                   ; 0.1 pF beside 20 fF of wiring and both XF1 gates
* rsfb = not rsf
XPF3 rsfb rsf vdd vdd sg13_lv_pmos w=0.3u l=1u
XNF3 rsfb rsf vss vss sg13_lv_nmos w=0.3u l=1u
XCF3 rsfb vss cap_cmim w=4u l=4u
.ends
