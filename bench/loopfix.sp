* tahr-gain loop gain at the OTA outputs
.include $ROOT/spice/tahr_gain.sp

* supplies and references
vdd vdd 0 {vdd}
vcmr vcmr 0 {0.6 + 0}
rcm vcmr vcm 100
ccm vcm 0 10p
ib vdd ibias dc {10u + 0}

* idle inputs through the source resistance
rip vcm inp 1k
rin vcm inn 1k

* gain code 0, rst low
vg1 g1 0 {0 + 0}
vg0 g0 0 {0 + 0}
vrst rst 0 {0 + 0}

x1 inp inn outp outn otap otan vcm ibias g1 g0 rst vdd 0 tahr_gain_core

* loop break: series voltage and shunt current injection
* antiphase for the differential loop, in phase for the common-mode loop
vtp outp otap dc 0 ac 1
vtn outn otan dc 0 ac 1 {180 * (1 - cm)}
itp 0 outp dc 0 ac 0
itn 0 outn dc 0 ac 0 {180 * (1 - cm)}
vcm_mode cm_mode 0 {cm}
vphase_b phase_b 0 {phaseb}

* output loads and tracking ADC model
cop outp 0 2p
con outn 0 2p
rap outp sp 1k
ran outn sn 1k
cap sp vcm 1p
can sn vcm 1p

* operating point
* Gates and outputs at 0 V also solve the DC equations, and the solver lands there. The
* inductors pin the QFG gates to 0.6 V at DC only (above 6e14 ohm from 100 Hz up, against
* about 1e10 ohm of leak), so the run starts from the working point.
* Timer 1 held charged opens rsv; timer 2 held charged opens rsf, held empty keeps the
* reset in phase B.
lgp x1.gp vcmr 1e12
lgn x1.gn vcmr 1e12
vhc1 x1.xrst.c1 0 {vdd}
vhc2 x1.xrst.c2 0 {vdd * (1 - phaseb)}

.control
save lgp#branch v(vdd) v(cm_mode) v(phase_b) v(otap) v(otan) v(outp) v(outn) v(x1.gp) v(x1.gn) v(x1.rsv) v(x1.rsf) vtp#branch vtn#branch
op
echo "loop: outp $&v(outp) outn $&v(outn) gp $&v(x1.gp) gn $&v(x1.gn) rsv $&v(x1.rsv) rsf $&v(x1.rsf)"
echo "loop: gate pin current $&lgp#branch A"
let vmid = (v(outp) + v(outn)) / 2
let ok = 1
let rsf_want = v(phase_b) * v(vdd)
if v(x1.rsv) gt 0.3 or abs(v(x1.rsf) - rsf_want) gt 0.3
  echo "loop: reset not in the intended phase at the operating point"
  let ok = 0
end
let sign = 1 - 2 * v(cm_mode)
if vmid lt 0.55 or vmid gt 0.65
  echo "loop: output common mode off 0.6 V"
  let ok = 0
end
if ok gt 0.5
  * voltage injection
  echo "loop: voltage run"
  ac dec 20 100 1g
  let tv = -(v(otap) - op1.sign * v(otan)) / (v(outp) - op1.sign * v(outn))

  * current injection
  echo "loop: current run"
  alter @vtp[acmag] = 0
  alter @vtn[acmag] = 0
  alter @itp[acmag] = 1
  alter @itn[acmag] = 1
  ac dec 20 100 1g
  let ia = vtp#branch - op1.sign * vtn#branch
  let ti = ia / (2 - ia)

  let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
  let tdb = db(t)
  meas ac t1k_db find tdb at=1k
  set wr_vecnames
  set wr_singlescale
  wrdata loop.dat t
end
.endc
