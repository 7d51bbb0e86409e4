* tahr-gain THD at 12 dB and 1 kHz, leak settled
.include $ROOT/spice/tahr_gain.sp

* supplies and references
vdd vdd 0 pwl 0 0 10u {vdd}
vcmr vcmr 0 {0.6 + 0}
rcm vcmr vcm 100
ccm vcm 0 10p
ib vdd ibias dc {10u + 0}

* 0.3 Vpp differential in, 1.2 Vpp out at code 2
vsp sp vcmr sin(0 75m 1k)
esn sn vcmr sp vcmr -1
rip sp inp 1k
rin sn inn 1k

* gain code 2, rst low
vg1 g1 0 pwl 0 0 10u {vdd}
vg0 g0 0 {0 + 0}
vrst rst 0 {0 + 0}

x1 inp inn outp outn vcm ibias g1 g0 rst vdd 0 tahr_gain

* load, and the ADC sampling capacitor in track
* The ADC clock is left out: at 1 kHz the track-mode load is what the output sees, and
* clock edges over the 4 ms run would take about ten minutes.
cop outp 0 2p
con outn 0 2p
rap outp ap 1k
ran outn an 1k
cap ap vcm 1p
can an vcm 1p

.control
save v(outp) v(outn) v(x1.xc.rsf) v(x1.xc.vbl) v(x1.xc.xlp.vbo) v(x1.xc.xln.vbo)
tran 1u 4m 0 1u uic

* reset open, and the leak biases still within 2 mV over the record, 2 to 4 ms
meas tran rsf_open find v(x1.xc.rsf) at=1.9m
meas tran vbl_start find v(x1.xc.vbl) at=2m
meas tran vbl_end find v(x1.xc.vbl) at=4m
let vbl_drift_mv = 1000 * abs(vbl_end - vbl_start)
print vbl_drift_mv
if rsf_open gt 0.1 or vbl_drift_mv gt 2
  echo "thd1k: reset closed or leak bias still moving, no record"
else
  let out = v(outp) - v(outn)
  set wr_singlescale
  set wr_vecnames
  wrdata thd1k.dat out
end
.endc
.end
