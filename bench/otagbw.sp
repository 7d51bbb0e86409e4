* tahr-gain OTA open-loop gain-bandwidth
.include $ROOT/spice/bias.sp
.include $ROOT/spice/cmfb.sp

* supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 {0.6 + 0}
ib vdd ibias dc {10u + 0}
xbias ibias nb vdd 0 bias

* differential drive on the gates, 0.6 V common mode
vgp sgp 0 dc {0.6 + 0} ac 0.5
vgn sgn 0 dc {0.6 + 0} ac 0.5 180
rgp sgp gp 1k
rgn sgn gn 1k

x1 gp gn outp outn cmc nb vdd 0 ota

* output common mode held by the amplifier's own CMFB block; its loop does not
* act on the differential signal
xcm outp outn vcm cmc nb vdd 0 cmfb

* load per output: 2 pF, ADC 1 pF, feedback network and junctions
cop outp 0 4.1p
con outn 0 4.1p

.control
save v(outp) v(outn) v(gp) v(gn)
op
let vmid = (v(outp) + v(outn)) / 2
echo "otagbw: outp $&v(outp) outn $&v(outn)"
let ok = 0
if vmid gt 0.55 and vmid lt 0.65
  let ok = 1
else
  echo "otagbw: output common mode off 0.6 V, no figure"
end

ac dec 50 1k 1g
let adiff = (v(outp) - v(outn)) / (v(gp) - v(gn))
let adb = db(adiff)
let aph = 180 / pi * cph(adiff)
meas ac a1k_db find adb at=1k
meas ac ugf when adb=0 fall=1
meas ac ph_ugf find aph when adb=0 fall=1

* both measures must exist, or the figures stay unprinted
let found = 0
let found = ugf gt 0 and a1k_db gt 0
if op1.ok gt 0.5 and found gt 0.5
  let gbw_mhz = ugf / 1e6
  let a0_db = a1k_db
  let pm_deg = 180 + ph_ugf
  print gbw_mhz a0_db pm_deg
else
  echo "otagbw: no unity-gain crossing, no figure"
end
.endc
.end
