* tahr-gain input capacitor bank
.subckt capbank in vcm top fb en0 en1 en2 en3 rsv rsvb vdd vss

* local enable complements
XI0 en0b en0 vdd vss sg13g2_inv_1
XI1 en1b en1 vdd vss sg13g2_inv_1
XI2 en2b en2 vdd vss sg13g2_inv_1
XI3 en3b en3 vdd vss sg13g2_inv_1

* section 0, 1 unit
* Every section, this one too, parks on vcm while en0 is low during reset, so the charge
* stored at release holds no sample of the input.
XN0I in en0 b0 vss sg13_lv_nmos w=2u l=0.5u       ; long L, VT low enough at ss -40 C
XP0I in en0b b0 vdd sg13_lv_pmos w=4u l=0.5u      ; 2.5 kohm tt, 7.9 kohm ss with XN0I
XN0V vcm en0b b0 vss sg13_lv_nmos w=2u l=0.5u
XP0V vcm en0 b0 vdd sg13_lv_pmos w=4u l=0.5u
XC0A b0 top cap_cmim w=25.8u l=25.8u              ; 1 pF unit
XW0A b0 vss cparasitic c=8f                       ; bottom plate, Metal5 over substrate
XT0A top vss cparasitic c=2f                      ; top plate and via

* section 1, 1 unit
XN1I in en1 b1 vss sg13_lv_nmos w=2u l=0.5u       ; as section 0
XP1I in en1b b1 vdd sg13_lv_pmos w=4u l=0.5u
XN1V vcm en1b b1 vss sg13_lv_nmos w=2u l=0.5u
XP1V vcm en1 b1 vdd sg13_lv_pmos w=4u l=0.5u
XC1A b1 top cap_cmim w=25.8u l=25.8u
XW1A b1 vss cparasitic c=8f
XT1A top vss cparasitic c=2f

* section 2, 2 units
XN2I in en2 b2 vss sg13_lv_nmos w=4u l=0.5u       ; width follows the section, equal RC
XP2I in en2b b2 vdd sg13_lv_pmos w=8u l=0.5u
XN2V vcm en2b b2 vss sg13_lv_nmos w=4u l=0.5u
XP2V vcm en2 b2 vdd sg13_lv_pmos w=8u l=0.5u
XC2A b2 top cap_cmim w=25.8u l=25.8u
XC2B b2 top cap_cmim w=25.8u l=25.8u
XW2A b2 vss cparasitic c=8f
XW2B b2 vss cparasitic c=8f
XT2A top vss cparasitic c=2f
XT2B top vss cparasitic c=2f

* section 3, 4 units
XN3I in en3 b3 vss sg13_lv_nmos w=8u l=0.5u
XP3I in en3b b3 vdd sg13_lv_pmos w=16u l=0.5u
XN3V vcm en3b b3 vss sg13_lv_nmos w=8u l=0.5u
XP3V vcm en3 b3 vdd sg13_lv_pmos w=16u l=0.5u
XC3A b3 top cap_cmim w=25.8u l=25.8u
XC3B b3 top cap_cmim w=25.8u l=25.8u
XC3C b3 top cap_cmim w=25.8u l=25.8u
XC3D b3 top cap_cmim w=25.8u l=25.8u
XW3A b3 vss cparasitic c=8f
XW3B b3 vss cparasitic c=8f
XW3C b3 vss cparasitic c=8f
XW3D b3 vss cparasitic c=8f
XT3A top vss cparasitic c=2f
XT3B top vss cparasitic c=2f
XT3C top vss cparasitic c=2f
XT3D top vss cparasitic c=2f

* feedback unit, top plate on the gate
XCF fb top cap_cmim w=25.8u l=25.8u               ; same unit as the bank
XWF fb vss cparasitic c=8f
XTF top vss cparasitic c=2f

* gate to vcm in phase A
XNR top rsv vcm vss sg13_lv_nmos w=0.5u l=1u      ; conducts from a gate at 0 V
XPR top rsvb vcm vdd sg13_lv_pmos w=1u l=1u       ; small, its junctions load the gate
.ends capbank
