* tahr-gain two-stage Miller OTA
.subckt ota gp gn outp outn cmc nb vdd vss

* input pair; outp rises with gp, so Cf from gp goes to outn
XM1 x1 gp ts vss sg13_lv_nmos w=12u l=1u ng=4          ; 10 uA at gm/Id 19, L 1u halves gds, 12 um2 within the gate-current budget
XM2 x2 gn ts vss sg13_lv_nmos w=12u l=1u ng=4          ; matched to XM1
XM0 ts nb vss vss sg13_lv_nmos w=8u l=2u ng=2          ; 20 uA tail, 2x bias reference
* first-stage loads
XM3A x1 pb vdd vdd sg13_lv_pmos w=8u l=2u ng=2         ; 5 uA fixed half, long L for gain
XM3B x1 cmc vdd vdd sg13_lv_pmos w=8u l=2u ng=2        ; 5 uA CMFB-controlled half
XM4A x2 pb vdd vdd sg13_lv_pmos w=8u l=2u ng=2         ; matched to XM3A
XM4B x2 cmc vdd vdd sg13_lv_pmos w=8u l=2u ng=2        ; matched to XM3B
* PMOS bias for fixed loads, made here from nb
XM9 pb nb vss vss sg13_lv_nmos w=2u l=2u ng=1          ; 5 uA, half bias reference
XM10 pb pb vdd vdd sg13_lv_pmos w=8u l=2u ng=2         ; diode, same unit as loads
* second stage
XM5 outp x1 vdd vdd sg13_lv_pmos w=160u l=1u ng=16     ; 40 uA, deep weak inversion keeps gain at 0.18 V headroom
XM6 outn x2 vdd vdd sg13_lv_pmos w=160u l=1u ng=16     ; matched to XM5
XM7 outp nb vss vss sg13_lv_nmos w=24u l=4u ng=4       ; 40 uA sink, L 4u for gain, W 24u as long L conducts more than the 2u reference
XM8 outn nb vss vss sg13_lv_nmos w=24u l=4u ng=4       ; matched to XM7
* Miller compensation
XRZ1 x1 z1 vss rppd w=1u l=15u                         ; ~4 kohm, zero near p2
XCC1 z1 outp cap_cmim w=30u l=30u                      ; 1.35 pF, sets gbw for 1 MHz at 18 dB
XRZ2 x2 z2 vss rppd w=1u l=15u                         ; matched to XRZ1
XCC2 z2 outn cap_cmim w=30u l=30u                      ; matched to XCC1
.ends ota
