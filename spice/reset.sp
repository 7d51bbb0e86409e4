* tahr-gain reset sequencer
.subckt reset rst vcm nb rsv rsvb rsf rsfb vdd vss

* bias reference
XMR  pd nb vss vss sg13_lv_nmos w=0.6u l=8u      ; 0.49 uA; long l holds it within 3% over corners
XMPD pd pd vdd vdd sg13_lv_pmos w=1u l=2u        ; mirror master, long l for matching

* supply detector
* trips where vdd is the vgs of XMNS at 0.5 uA
XMPS ys pd vdd vdd sg13_lv_pmos w=1u l=2u        ; 0.5 uA pull-up, 1:1
XMPH yh pd vdd vdd sg13_lv_pmos w=0.3u l=8u      ; ~40 nA extra before release, ~25 mV hysteresis
XMSH ys sok yh vdd sg13_lv_pmos w=0.3u l=0.13u   ; hysteresis switch
XMNS ys vdd vss vss sg13_lv_nmos w=0.15u l=23u   ; near zero-TC at 0.5 uA, trips at 0.85 to 0.92 V
XIS  sok ys vdd vss sg13g2_inv_1

* vcm detector
XMPV yv pd vdd vdd sg13_lv_pmos w=0.5u l=2u      ; 0.25 uA pull-up
XMNV yv vcm vss vss sg13_lv_nmos w=0.15u l=8u    ; trips at vcm ~0.47 V tt, 0.55 V ss cold
XIV  vok yv vdd vss sg13g2_inv_1

* bias detector
XMPB zb vss vdd vdd sg13_lv_pmos w=0.15u l=40u   ; ~0.15 uA pull-up, needs no bias
XMNB zb nb vss vss sg13_lv_nmos w=1u l=2u        ; 2.5 uA with bias, 16x the pull-up
XIB  bok zb vdd vss sg13g2_inv_1

* hold = any input bad
XIR  rstb rst vdd vss sg13g2_inv_1
XHN  hold sok vok bok rstb vdd vss sg13g2_nand4_1
XHI  ok hold vdd vss sg13g2_inv_1

* timer 1, phase A for 20 us more; rsv closes the gate-to-vcm switches
XMT1 m1 pd vdd vdd sg13_lv_pmos w=0.5u l=10u    ; ~50 nA charge current
XMS1 c1 hold m1 vdd sg13_lv_pmos w=0.3u l=0.13u  ; charge switch
XMD1 c1 hold vss vss sg13_lv_nmos w=0.3u l=0.13u ; fast discharge, < 10 ns
XC1  c1 vss cap_cmim w=31u l=31u                 ; 1.44 pF: 20 us at 50 nA to ~0.7 V
* schmitt 1
XP11 p1 c1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u    ; long l limits crowbar on slow ramp
XP12 s1 c1 p1 vdd sg13_lv_pmos w=0.3u l=0.5u
XP13 p1 s1 vss vdd sg13_lv_pmos w=0.3u l=0.5u    ; hysteresis feedback
XN11 s1 c1 n1 vss sg13_lv_nmos w=0.3u l=0.5u
XN12 n1 c1 vss vss sg13_lv_nmos w=0.3u l=0.5u
XN13 n1 s1 vdd vss sg13_lv_nmos w=0.3u l=0.5u    ; hysteresis feedback
XT1  t1 s1 vdd vss sg13g2_inv_1
XO1  rsv t1 ok vdd vss sg13g2_nand2_1
XO2  rsvb rsv vdd vss sg13g2_inv_1

* timer 2, phase B for 10 us; rsf closes the gate-to-output switches
XMT2 m2 pd vdd vdd sg13_lv_pmos w=0.5u l=10u    ; ~50 nA charge current
XMS2 c2 rsv m2 vdd sg13_lv_pmos w=0.3u l=0.13u   ; charge switch
XMD2 c2 rsv vss vss sg13_lv_nmos w=0.3u l=0.13u  ; fast discharge
XC2  c2 vss cap_cmim w=22u l=22u                 ; 0.73 pF: 10 us
* schmitt 2
XP21 p2 c2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u
XP22 s2 c2 p2 vdd sg13_lv_pmos w=0.3u l=0.5u
XP23 p2 s2 vss vdd sg13_lv_pmos w=0.3u l=0.5u
XN21 s2 c2 n2 vss sg13_lv_nmos w=0.3u l=0.5u
XN22 n2 c2 vss vss sg13_lv_nmos w=0.3u l=0.5u
XN23 n2 s2 vdd vss sg13_lv_nmos w=0.3u l=0.5u
XT2  t2 s2 vdd vss sg13g2_inv_1
XO3  rsf t2 rsvb vdd vss sg13g2_nand2_1
XO4  rsfb rsf vdd vss sg13g2_inv_1
.ends
