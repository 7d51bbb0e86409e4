* tahr-gain model: OTA open loop

* supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 {0.6 + 0}
ib vdd ibias dc {10u + 0}
xbias ibias nb vdd 0 bias

* differential drive on the gates, 0.6 V common mode
vid id 0 dc 0 ac 1
egp sgp vcm id 0 0.5
egn sgn vcm id 0 -0.5
rgp sgp gp 1k
rgn sgn gn 1k

x1 gp gn outp outn cmc nb vdd 0 ota
xcm outp outn vcm cmc nb vdd 0 cmfb

* closed-loop load per output: 2 pF, ADC 1 pF, feedback network and junctions
cop outp 0 4.1p
con outn 0 4.1p

.control
save v(outp) v(outn) v(gp) v(gn) v(sgp)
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

* transfer near the swing limits
dc vid -3m 3m 10u
let outp = v(outp)
let outn = v(outn)
wrdata ota_dc.dat outp outn
.endc
.end
