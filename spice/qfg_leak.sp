* tahr-gain QFG leak stack
.subckt qfg_leak g o vbl vcm nbl rsf rsfb vdd vss

* gate-side pair, well on vcm
* The well sits on vcm, not on g, so that its junction to the substrate loads the reference
* and not the gate. Two devices in series against a bias diode of 16 fingers of 0.15/2 um
* set the stack current near 7 pA at every corner. The fingers are as narrow as these
* devices, so that the narrow-width effect cancels.
XL1 g vbl s1 vcm sg13_lv_pmos w=0.15u l=20u         ; narrowest finger, W/L sets the stack current
XL2 s1 vbl s2 vcm sg13_lv_pmos w=0.15u l=20u        ; as XL1

* output-side pair, well on o
* The gate-side pair limits the current when o swings below g, this pair when o swings
* above. A shared gate bias would let the current grow exponentially with the swing.
XL3 s2 vbo s3 o sg13_lv_pmos w=0.15u l=20u        ; as XL1
XL4 s3 vbo o o sg13_lv_pmos w=0.15u l=20u         ; as XL1

* tracking gate bias, one diode drop below o
* The diode runs at nanoamperes, so vbo settles within microseconds after power-up and
* follows o at signal frequencies without a coupling capacitor.
XD1 o vbo vbo o sg13_lv_pmos w=2.4u l=2u ng=16    ; as XR1 in leak_bias
XS1 vbo nbl vss vss sg13_hv_nmos w=4u l=2u ng=2   ; copy of the leak_bias diode, about 2 nA

* weak reset switch, gate to own output
XF1 g rsf o vss sg13_lv_nmos w=0.15u l=20u        ; >300 kohm so phase B stays damped
XF2 g rsfb o vdd sg13_lv_pmos w=0.15u l=20u       ; conducts where XF1 cannot
.ends qfg_leak
