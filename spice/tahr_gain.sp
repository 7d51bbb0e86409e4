* tahr-gain top level
.subckt tahr_gain inp inn outp outn vcm ibias g1 g0 rst vdd vss
XC inp inn outp outn outp outn vcm ibias g1 g0 rst vdd vss tahr_gain_core
.ends tahr_gain

* core with the OTA outputs on pins of their own, so that a loop-gain bench can break
* the loop there; the top level ties them to outp and outn
.subckt tahr_gain_core inp inn outp outn otap otan vcm ibias g1 g0 rst vdd vss

* bias and sequencing
XBIAS ibias nb vdd vss bias
XLB vcm vbl nbl nb vdd vss leak_bias
XRST rst vcm nb rsv rsvb rsf rsfb vdd vss reset
XDEC g1 g0 rsf en0 en1 en2 en3 vdd vss gain_decode

* input networks, Cf to the opposite output
XBP inp vcm gp outn en0 en1 en2 en3 rsv rsvb vdd vss capbank
XBN inn vcm gn outp en0 en1 en2 en3 rsv rsvb vdd vss capbank

* leak stacks and feedback reset switches
XLP gp outn vbl vcm nbl rsf rsfb vdd vss qfg_leak
XLN gn outp vbl vcm nbl rsf rsfb vdd vss qfg_leak

* amplifier
XOTA gp gn otap otan cmc nb vdd vss ota
XCM outp outn vcm cmc nb vdd vss cmfb

* estimated wire loads
XWGP gp vss cparasitic c=20f      ; gate routing to the bank, leak and pair
XWGN gn vss cparasitic c=20f
XWOP outp vss cparasitic c=40f    ; output across Cf, CMFB and leak
XWON outn vss cparasitic c=40f
XWVB vbl vss cparasitic c=10f
XWNB nbl vss cparasitic c=10f
XWCM cmc vss cparasitic c=10f
XWRV rsv vss cparasitic c=30f     ; control lines along both banks
XWRF rsf vss cparasitic c=20f
.ends tahr_gain_core
