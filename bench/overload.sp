* tahr-gain recovery from an input overload
* ADC clock from 1000 us keeps the run within its time budget
.param adc_start=1000u
.include $ROOT/bench/tranfix.sp

* supplies and references
vdd vdd 0 pwl 0 0 10u {vdd}
vcmr vcmr 0 {0.6 + 0}
rcm vcmr vcm 100
ccm vcm 0 10p

* inputs at vcm +/- 0.3 V from 100 us to 1100 us
vsp sp vcmr pwl 0 0 100u 0 101u 0.3 1100u 0.3 1101u 0
esn sn vcmr sp vcmr -1
rip sp inp 1k
rin sn inn 1k

* gain code 3, rst pulsed 1101 to 1106 us
vg1 g1 0 pwl 0 0 10u {vdd}
vg0 g0 0 pwl 0 0 10u {vdd}
vrst rst 0 pwl 0 0 1101u 0 1101.02u {vdd} 1106u {vdd} 1106.02u 0

.control
save v(ap) v(an) v(vcm) v(x1.xc.rsv) v(x1.xc.rsf)
tran 1u 1300u 0 1u uic
meas tran rsv_end find v(x1.xc.rsv) at=1299u
meas tran rsf_end find v(x1.xc.rsf) at=1299u
meas tran rsf_rst find v(x1.xc.rsf) at=1110u

let resetbad = (rsf_rst lt 0.6) + (rsv_end gt 0.1) + (rsf_end gt 0.1)
print rsf_rst rsv_end rsf_end
set traced = $curplot

* held samples at every whole microsecond
let outp = v(ap)
let outn = v(an)
let ref = v(vcm)
linearize outp outn ref
set held = $curplot

* final outputs against vcm, 1280 to 1300 us
let offp = abs(mean(outp[1280,1300]) - mean(ref[1280,1300]))
let offn = abs(mean(outn[1280,1300]) - mean(ref[1280,1300]))
let final_mv = 1000 * offp
if offn gt offp
  let final_mv = 1000 * offn
end
print final_mv

* recovery record from 1001 us, written only when every check passes
let bad = 1
let bad = {$traced}.resetbad + (final_mv gt 30)
if bad ne 0
  echo "no recover_us: the reset did not run and release, or the outputs ended away from vcm"
else
  let time_cut = time[1001,1300]
  let outp_cut = outp[1001,1300]
  let outn_cut = outn[1001,1300]
  let ref_cut = ref[1001,1300]
  setplot new
  let time = {$held}.time_cut
  let outp = {$held}.outp_cut
  let outn = {$held}.outn_cut
  let vcm = {$held}.ref_cut
  setscale time
  set wr_singlescale
  set wr_vecnames
  wrdata overload.dat outp outn vcm
end
.endc
.end
