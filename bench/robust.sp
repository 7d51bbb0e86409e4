* tahr-gain reset edges, one perturbed power-up
* case 1: 10 us supply ramp          case 2: 1 ms supply ramp
* case 3: ibias 100 us after vdd     case 4: vcm 100 us after vdd
* case 5: supply dip to 58 % for 150 us at 150 us; rerun tells whether the reset ran again
* case 6: inputs at 4x full scale (code 3) through the ramp and the release, off at 100 us
.param case=1
.include $ROOT/spice/tahr_gain.sp

* case timing
.param tr = {case == 2 ? 1m : 10u}
.param tib = {case == 3 ? 110u : 0}
.param tcm = {case == 4 ? 110u : 0}
.param kdip = {case == 5 ? 0.58 : 1}
.param tdip = {case == 5 ? 150u : tr + 10u}
.param aov = {case == 6 ? 150m : 0}
.param tend = {case == 2 ? 1.4m : case == 5 ? 600u : 400u}

* supply with its optional dip
vdd vdd 0 pwl 0 0 {tr} {vdd} {tdip} {vdd} {tdip + 5u} {vdd * kdip}
+ {tdip + 155u} {vdd * kdip} {tdip + 160u} {vdd} {tend} {vdd}

* bias current, 1 us edge
ib vdd ibias pwl 0 0 {tib + 1u} 0 {tib + 2u} 10u

* common-mode reference through its source impedance
vcmr vcmr 0 pwl 0 0 {tcm + 1u} 0 {tcm + 2u} 0.6
rcm vcmr vcm 100
ccm vcm 0 10p

* inputs: an optional 10 kHz overload until 100 us, then vcm
bov ov 0 v = {aov} * sin(2 * pi * 10k * time) * (time < 100u ? 1 : 0)
esp spo vcmr ov 0 1
esn sno vcmr ov 0 -1
rip spo inp 1k
rin sno inn 1k

* gain code 3 follows the supply, rst low
vg1 g1 0 pwl 0 0 {tr} {vdd} {tdip} {vdd} {tdip + 5u} {vdd * kdip}
+ {tdip + 155u} {vdd * kdip} {tdip + 160u} {vdd} {tend} {vdd}
rg0 g1 g0 1k
vrst rst 0 {0 + 0}

x1 inp inn outp outn vcm ibias g1 g0 rst vdd 0 tahr_gain
cop outp 0 2p
con outn 0 2p

* case number and stop time for .control
.csparam cs = {case}
.csparam tl = {tend}

.control
save v(vdd) v(outp) v(outn) v(vcm) v(x1.xc.rsv) v(x1.xc.rsf)
tran 0.5u $&tl 0 1u uic

* reset open at the end
let te = tl - 1e-6
meas tran rsv_end find v(x1.xc.rsv) at=$&te
meas tran rsf_end find v(x1.xc.rsf) at=$&te
* last release
meas tran rel_t when v(x1.xc.rsf)=0.3 fall=last
let release_us = 1e6 * rel_t
* the release must follow the last perturbation
let tlast = 10e-6
if cs eq 2
  let tlast = 500e-6
end
if cs eq 3 or cs eq 4
  let tlast = 110e-6
end
* whether the dip restarted the reset; a dip that stays above the falling trip
* leaves the reset open, and then only the end state is checked
let rerun = 1
if cs eq 5
  meas tran rsv_dip max v(x1.xc.rsv) from=160u to=305u
  let rerun = rsv_dip gt 0.3
  if rerun gt 0
    let tlast = 305e-6
  end
end

* outputs against vcm over the last 20 us
let t0 = tl - 20e-6
meas tran op_avg avg v(outp) from=$&t0 to=$&tl
meas tran on_avg avg v(outn) from=$&t0 to=$&tl
meas tran cm_avg avg v(vcm) from=$&t0 to=$&tl
let offp = abs(op_avg - cm_avg)
let offn = abs(on_avg - cm_avg)
let final_mv = 1000 * offp
if offn gt offp
  let final_mv = 1000 * offn
end

let bad = 1
let bad = (rsv_end gt 0.1) + (rsf_end gt 0.1) + (rel_t lt tlast) + (final_mv gt 30)
print rsv_end rsf_end tlast rerun
if bad ne 0
  echo "no figure: the reset did not release after the last event, or the outputs ended away from vcm"
else
  print release_us final_mv
  let released = 1
  print released
end
.endc
.end
