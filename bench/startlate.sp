* tahr-gain start-up with vcm arriving late
.param adc_start=0
.include $ROOT/bench/tranfix.sp

* supplies and references, every IP node at 0 V; vcm arrives at 100 us
vdd vdd 0 pwl 0 0 10u {vdd}
vcmr vcmr 0 pwl 0 0 100u 0 101u 0.6
rcm vcmr vcm 100
ccm vcm 0 10p

* inputs at 0.6 V from the start, then a 20 mV peak differential sine from 350 us
vic ic 0 {0.6 + 0}
vsp sp ic sin(0 10m 10k 350u)
esn sn ic sp ic -1
rip sp inp 1k
rin sn inn 1k

* gain code 3 follows the supply, rst low
vg1 g1 0 pwl 0 0 10u {vdd}
vg0 g0 0 pwl 0 0 10u {vdd}
vrst rst 0 {0 + 0}

.control
save v(sp) v(sn) v(ap) v(an) v(vcm) v(x1.xc.rsv) v(x1.xc.rsf)
tran 1u 450u 0 1u uic
meas tran rsv_end find v(x1.xc.rsv) at=449u
meas tran rsf_end find v(x1.xc.rsf) at=449u
let release_us = 0
meas tran rsf_fall when v(x1.xc.rsf)=0.5 fall=1
let release_us = 1e6 * rsf_fall
print release_us

let resetbad = (release_us lt 101) + (rsv_end gt 0.1) + (rsf_end gt 0.1)
print rsv_end rsf_end
set traced = $curplot

* held samples at every whole microsecond
let in = v(sp) - v(sn)
let out = v(ap) - v(an)
let outp = v(ap)
let outn = v(an)
let ref = v(vcm)
linearize in out outp outn ref
set held = $curplot

* final outputs against vcm, 330 to 350 us
let offp = abs(mean(outp[330,350]) - mean(ref[330,350]))
let offn = abs(mean(outn[330,350]) - mean(ref[330,350]))
let final_mv = 1000 * offp
if offn gt offp
  let final_mv = 1000 * offn
end

* gain of the small sine over one whole period, 350 to 449 us
let phase = 2 * pi * 10k * time[350,449]
let inr = mean(in[350,449] * sin(phase))
let ini = mean(in[350,449] * cos(phase))
let outr = mean(out[350,449] * sin(phase))
let outi = mean(out[350,449] * cos(phase))
let gain_db = 10 * log10((outr^2 + outi^2) / (inr^2 + ini^2))
let small_err_db = gain_db - 20 * log10(8)
print final_mv small_err_db

* settling record up to 350 us, written only when every check passes
let bad = 1
let bad = {$traced}.resetbad + (final_mv gt 30) + (abs(small_err_db) gt 0.5)
if bad ne 0
  echo "no settle_us: the reset did not release, the outputs ended away from vcm, or the gain is off"
else
  let time_cut = time[0,350]
  let outp_cut = outp[0,350]
  let outn_cut = outn[0,350]
  let ref_cut = ref[0,350]
  setplot new
  let time = {$held}.time_cut
  let outp = {$held}.outp_cut
  let outn = {$held}.outn_cut
  let vcm = {$held}.ref_cut
  setscale time
  set wr_singlescale
  set wr_vecnames
  wrdata startlate.dat outp outn vcm
end
.endc
.end
