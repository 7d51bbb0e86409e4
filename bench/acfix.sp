* tahr-gain small-signal fixture
.include $ROOT/spice/tahr_gain.sp
.include $ROOT/bench/acdrive.sp

* operating point hold
* Gates and outputs at 0 V also solve the DC equations, and the solver lands there. The
* inductors pin the QFG gates to 0.6 V at DC only (above 6e13 ohm from 10 Hz up, against
* at most 1.4e10 ohm of leak). The charged timer capacitors stand for a released reset.
lgp x1.xc.gp vcmr 1e12
lgn x1.xc.gn vcmr 1e12
vhc1 x1.xc.xrst.c1 0 {vdd}
vhc2 x1.xc.xrst.c2 0 {vdd}
