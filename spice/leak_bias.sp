* tahr-gain leak replica bias
.subckt leak_bias vcm vbl nbl nb vdd vss

* stage 1: 10 uA down to about 50 nA
XN1 p1 nb vss vss sg13_lv_nmos w=0.5u l=48u       ; 1/192 of the 4u/2u bias diode

* stage 2: 50 nA down to about 0.8 nA
XP1 p1 p1 vdd vdd sg13_lv_pmos w=4u l=2u          ; diode in weak inversion
XP2 nbl p1 vdd vdd sg13_lv_pmos w=0.5u l=16u      ; 1/64, off-current under 10 pA at ff

* stage 3: 0.8 nA down to iref
* hv devices, because a thin-oxide NMOS at ff and 85 C conducts nanoamperes at zero drive
XH1 nbl nbl vss vss sg13_hv_nmos w=4u l=2u ng=2   ; hv diode, gate 0.2 to 0.5 V over corners
XH2 vbl nbl vss vss sg13_hv_nmos w=0.3u l=24u     ; 1/320 of the diode

* replica leak device; vbl sits one source-gate drop below vcm at iref (6 to 15 pA)
XR1 vcm vbl vbl vcm sg13_lv_pmos w=0.15u l=20u     ; equal to one leak device
.ends leak_bias
