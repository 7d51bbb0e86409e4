* tahr-gain QFG leak stack
.subckt qfg_leak g o vbl nbl rsf rsfb vdd vss

* gate-side pair, own well on g
XL1 g vbl s1 g sg13_lv_pmos w=0.5u l=4u           ; WL 2 um2 for matching
XL2 s1 vbl s2 g sg13_lv_pmos w=0.5u l=4u          ; as XL1

* output-side pair, well on o
* The gate-side pair limits the current when o swings below g, this pair when o swings
* above. A shared gate bias would let the current grow exponentially with the swing.
XL3 s2 vbo s3 o sg13_lv_pmos w=0.5u l=4u          ; as XL1
XL4 s3 vbo o o sg13_lv_pmos w=0.5u l=4u           ; as XL1

* tracking gate bias, one replica drop below o, carried along by cb
XD1 o vbo vbo o sg13_lv_pmos w=0.5u l=4u          ; replica drop from o
XS1 vbo nbl vss vss sg13_hv_nmos w=0.3u l=24u     ; iref sink, as in leak_bias
XCB o vbo cap_cmim w=11.5u l=11.5u                ; 0.2 pF, 5x the vbo gate load

* weak reset switch, gate to own output
XF1 g rsf o vss sg13_lv_nmos w=0.15u l=20u        ; >300 kohm so phase B stays damped
XF2 g rsfb o vdd sg13_lv_pmos w=0.15u l=20u       ; conducts where XF1 cannot
.ends qfg_leak
