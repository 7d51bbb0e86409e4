* tahr-gain supply detector trip
* bias and reset alone; vdd rises from 0 in 1 ms, holds, then falls to 0.4 V in 1 ms

vdd vdd 0 pwl 0 0 1m {vdd} 1.2m {vdd} 2.2m 0.4
ib vdd ibias dc {10u + 0}
vcm vcm 0 {0.6 + 0}
vrst rst 0 {0 + 0}

xb ibias nb vdd 0 bias
xr rst vcm nb rsv rsvb rsf rsfb vdd 0 reset
crsv rsv 0 30f
crsf rsf 0 20f

.control
save v(vdd) v(xr.sok) v(xr.ok) v(rsv) v(rsf) v(ibias)
tran 1u 2.2m 0 1u uic
* sok crosses half the supply; below 0.3 V (first 0.25 ms) no gate is defined
let d = v(xr.sok) - 0.5 * v(vdd)
meas tran t_rise when d=0 rise=1 td=0.3m
meas tran t_fall when d=0 fall=1 td=1.2m
meas tran trip_v find v(vdd) at=t_rise
meas tran trip_fall_v find v(vdd) at=t_fall
let hyst_mv = 1000 * (trip_v - trip_fall_v)
print trip_v trip_fall_v hyst_mv
* phase lengths after the trip, on the slow ramp
let dk = v(xr.ok) - 0.5 * v(vdd)
let dv = v(rsv) - 0.5 * v(vdd)
let df = v(rsf) - 0.5 * v(vdd)
meas tran t_ok when dk=0 rise=1 td=0.3m
meas tran t_rsv when dv=0 fall=1 td=0.3m
meas tran t_rsf when df=0 fall=1 td=0.3m
let phase_a_us = 1e6 * (t_rsv - t_ok)
let phase_b_us = 1e6 * (t_rsf - t_rsv)
print phase_a_us phase_b_us
* the pin current's path while vdd is still near 0 V (13 mV at 10 us)
meas tran ibias_low_vdd_v find v(ibias) at=10u
.endc
.end
