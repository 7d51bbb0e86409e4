* tahr-gain leak bias
.subckt leak_bias vcm vbl nbl nb vdd vss

* stage 1: 10 uA down to about 50 nA
XN1 p1 nb vss vss sg13_lv_nmos w=0.5u l=48u       ; 1/192 of the 4u/2u bias diode

* stage 2: 50 nA down to about 2 nA
XP1 p1 p1 vdd vdd sg13_lv_pmos w=4u l=2u          ; diode in weak inversion
XP2 nbl p1 vdd vdd sg13_lv_pmos w=0.5u l=16u      ; 1/64, off-current under 10 pA at ff

* nanoampere sinks
* hv devices, because a thin-oxide NMOS at ff and 85 C conducts nanoamperes at zero drive
XH1 nbl nbl vss vss sg13_hv_nmos w=4u l=2u ng=2   ; hv diode, each leak cell copies it
XH2 vbl nbl vss vss sg13_hv_nmos w=4u l=2u ng=2   ; copy of XH1

* gate-side bias, one diode drop below vcm
* Fingers as narrow as the leak devices' keep the leak current within 1.6 times over the
* corners. Wide fingers let it spread six times, with the narrow-width effect.
XR1 vcm vbl vbl vcm sg13_lv_pmos w=2.4u l=2u ng=16 ; 16 fingers of 0.15 um, leak near 7 pA
.ends leak_bias
