* tahr-gain leak stack I-V
.include $ROOT/spice/bias.sp
.include $ROOT/spice/leak_bias.sp

* supply, bias current and references
vdd vdd 0 {vdd}
ib vdd ibias dc {10u + 0}
vcm vcm 0 {0.6 + 0}
xbias ibias nb vdd 0 bias
xlb vcm vbl nbl nb vdd 0 leak_bias

* one leak cell, gate side held at vcm, reset open
vg g 0 {0.6 + 0}
vo o 0 {0.6 + 0}
vrsf rsf 0 {0 + 0}
xleak g o vbl vcm nbl rsf vdd vdd 0 qfg_leak

.control
save vg#branch vo#branch v(vbl)
dc vo 0.3 0.9 0.01
let ileak = -vg#branch
let ileak_pa = 1e12 * vecmax(abs(ileak))
meas dc i_low find ileak at=0.3
meas dc i_mid find ileak at=0.6
meas dc i_high find ileak at=0.9
meas dc vbl_v find v(vbl) at=0.6
echo "leakiv: current at o = 0.3, 0.6, 0.9 V: $&i_low $&i_mid $&i_high A"
echo "leakiv: vbl $&vbl_v V at o = 0.6 V"
print ileak_pa
.endc
.end
