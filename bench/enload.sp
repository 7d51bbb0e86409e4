* tahr-gain enable loads

* Both capacitor banks as the top level wires them, en0 to en3 from ideal sources. Each pin
* in turn falls and rises with the others high; its load is the charge of each edge over vdd.

vdd vdd 0 {vdd}
vcm vcm 0 {0.6 + 0}
vrsv rsv 0 {0 + 0}
vrsvb rsvb 0 {vdd}

* inputs through the source resistance, gates and feedback plates held at vcm
rip vcm inp 1k
rin vcm inn 1k
vgp gp vcm {0 + 0}
vgn gn vcm {0 + 0}
vop outp vcm {0 + 0}
von outn vcm {0 + 0}

* each pin low from 100 ns + 400 ns k for 200 ns, 1 ns edges
ve0 en0 0 pulse {vdd} 0 100n 1n 1n 199n 10u
ve1 en1 0 pulse {vdd} 0 500n 1n 1n 199n 10u
ve2 en2 0 pulse {vdd} 0 900n 1n 1n 199n 10u
ve3 en3 0 pulse {vdd} 0 1300n 1n 1n 199n 10u

xbp inp vcm gp outn en0 en1 en2 en3 rsv rsvb vdd 0 capbank
xbn inn vcm gn outp en0 en1 en2 en3 rsv rsvb vdd 0 capbank

.control
save v(vdd) i(ve0) i(ve1) i(ve2) i(ve3)
tran 0.1n 1.7u
let vs = v(vdd)[0]
* charge drawn from each source, over 150 ns after each edge
let q0 = integ(-i(ve0))
meas tran q0a find q0 at=99n
meas tran q0b find q0 at=250n
meas tran q0c find q0 at=299n
meas tran q0d find q0 at=450n
let en0_fall_ff = (q0a - q0b) / vs * 1e15
let en0_rise_ff = (q0d - q0c) / vs * 1e15
print en0_fall_ff en0_rise_ff
let q1 = integ(-i(ve1))
meas tran q1a find q1 at=499n
meas tran q1b find q1 at=650n
meas tran q1c find q1 at=699n
meas tran q1d find q1 at=850n
let en1_fall_ff = (q1a - q1b) / vs * 1e15
let en1_rise_ff = (q1d - q1c) / vs * 1e15
print en1_fall_ff en1_rise_ff
let q2 = integ(-i(ve2))
meas tran q2a find q2 at=899n
meas tran q2b find q2 at=1050n
meas tran q2c find q2 at=1099n
meas tran q2d find q2 at=1250n
let en2_fall_ff = (q2a - q2b) / vs * 1e15
let en2_rise_ff = (q2d - q2c) / vs * 1e15
print en2_fall_ff en2_rise_ff
let q3 = integ(-i(ve3))
meas tran q3a find q3 at=1299n
meas tran q3b find q3 at=1450n
meas tran q3c find q3 at=1499n
meas tran q3d find q3 at=1650n
let en3_fall_ff = (q3a - q3b) / vs * 1e15
let en3_rise_ff = (q3d - q3c) / vs * 1e15
print en3_fall_ff en3_rise_ff
.endc
.end
