* tahr-gain model: OTA open loop
.param vos=0

* supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 {0.6 + 0}
ib vdd ibias dc {10u + 0}
xbias ibias nb vdd 0 bias

* differential drive on the gates, 0.6 V common mode
* held at -vos, the offset of the closed-loop run, so that the outputs sit at balance
vid id 0 dc {-vos} ac 1
.csparam vos={vos}
vgcm gcm vcm 0
egp sgp gcm id 0 0.5
egn sgn gcm id 0 -0.5
rgp sgp gpa 1k
rgn sgn gna 1k
vmgp gpa gp 0
vmgn gna gn 0

x1 gp gn outp outn cmc nb vdd 0 ota
xcm outp outn vcm cmc nb vdd 0 cmfb

* closed-loop load per output: 2 pF, ADC 1 pF, feedback network and junctions
cop outp 0 4.1p
con outn 0 4.1p

.control
save v(outp) v(outn) v(gp) v(gn) v(sgp) vmgp#branch vmgn#branch
set wr_singlescale
set wr_vecnames

* operating point
op
let vmid = (v(outp) + v(outn)) / 2
echo "ota: outputs $&v(outp) $&v(outn) V"
if vmid lt 0.55 or vmid gt 0.65
  echo "ota: output common mode off 0.6 V, no data"
  quit 1
end

* open-loop gain and gate admittance
ac dec 20 10 1g
let vod = v(outp) - v(outn)
let vid = v(gp) - v(gn)
let igp = (v(sgp) - v(gp)) / 1k
let vgp = v(gp)
wrdata ota_ac.dat vod vid igp vgp

* transfer near the swing limits, about the balance
let lo = -3m - vos
let hi = 3m - vos
dc vid $&lo $&hi 10u
let outp = v(outp)
let outn = v(outn)
wrdata ota_dc.dat outp outn

* input pair's gate current, gates 50 mV below vcm and at vcm
dc vgcm -50m 0 50m
let ipair = (vmgp#branch + vmgn#branch) / 2
wrdata ota_gate.dat ipair
.endc
.end
