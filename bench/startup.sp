* tahr-gain start-up under signal
.param adc_start=0
.include $ROOT/bench/tranfix.sp

* supplies and references, every IP node at 0 V
vdd vdd 0 pwl 0 0 10u {vdd}
vcmr vcmr 0 {0.6 + 0}
rcm vcmr vcm 100
ccm vcm 0 10p

* 0.15 Vpp differential in from the first instant, 1.2 Vpp out at code 3
vsp sp vcmr sin(0 37.5m 10k)
esn sn vcmr sp vcmr -1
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
meas tran rsf_fall when v(x1.xc.rsf)=0.5 fall=1
let release_us = 1e6 * rsf_fall
print release_us

let resetbad = (rsv_end gt 0.1) + (rsf_end gt 0.1)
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

* final outputs against vcm over the last two periods, 250 to 450 us
let offp = abs(mean(outp[250,449]) - mean(ref[250,449]))
let offn = abs(mean(outn[250,449]) - mean(ref[250,449]))
let final_mv = 1000 * offp
if offn gt offp
  let final_mv = 1000 * offn
end

* gain over the last period, 350 to 449 us
let phase = 2 * pi * 10k * time[350,449]
let inr = mean(in[350,449] * sin(phase))
let ini = mean(in[350,449] * cos(phase))
let outr = mean(out[350,449] * sin(phase))
let outi = mean(out[350,449] * cos(phase))
let gain_db = 10 * log10((outr^2 + outi^2) / (inr^2 + ini^2))
let final_err_db = gain_db - 20 * log10(8)
print final_mv final_err_db

* settling record, written only when every check passes
let bad = 1
let bad = {$traced}.resetbad + (final_mv gt 30) + (abs(final_err_db) gt 0.5)
if bad ne 0
  echo "no settle_us: the reset did not release, the outputs ended away from vcm, or the gain is off"
else
  set wr_singlescale
  set wr_vecnames
  wrdata startup.dat outp outn ref
end
.endc
.end
