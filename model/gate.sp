* tahr-gain model: gate current
.param code=3 vos=0
.include $ROOT/spice/tahr_gain.sp
.include $ROOT/bench/acdrive.sp

* gates held at a level against vcm, reset released
* They sit vos apart, the offset of the closed-loop run, so that the outputs stay at balance.
vlevel gl vcmr 0
vpgp x1.xc.gp gl {-vos / 2}
vpgn x1.xc.gn gl {vos / 2}
vhc1 x1.xc.xrst.c1 0 {vdd}
vhc2 x1.xc.xrst.c2 0 {vdd}

* spare leak cells on the top's bias: each side's stack current at the amplifier's levels,
* and the junction current at zero voltage, to take off the held gates' currents
vsp1 sgp gl {-vos / 2}
esp1 sop 0 outn 0 1
xsp sgp sop x1.xc.vbl vcm x1.xc.nbl x1.xc.rsf x1.xc.rsfb vdd 0 qfg_leak
vsn1 sgn gl {vos / 2}
esn1 son 0 outp 0 1
xsn sgn son x1.xc.vbl vcm x1.xc.nbl x1.xc.rsf x1.xc.rsfb vdd 0 qfg_leak
vsj sgj gl 0
vsjo sgjo gl 0
xsj sgj sgjo x1.xc.vbl vcm x1.xc.nbl x1.xc.rsf x1.xc.rsfb vdd 0 qfg_leak

.control
save v(outp) v(outn) v(vcm) v(x1.xc.rsv) v(x1.xc.rsf) vpgp#branch vpgn#branch vsp1#branch vsn1#branch vsj#branch
set wr_singlescale
set wr_vecnames

* gates 50 mV below vcm, then at vcm
dc vlevel -50m 0 50m
let vmid = (v(outp) + v(outn)) / 2
echo "gate: outputs $&v(outp) $&v(outn), rsv $&v(x1.xc.rsv), rsf $&v(x1.xc.rsf)"
if vecmax(v(x1.xc.rsv)) gt 0.3 or vecmax(v(x1.xc.rsf)) gt 0.3 or vecmin(vmid) lt 0.55 or vecmax(vmid) gt 0.65
  echo "gate: no working operating point, no data"
  quit 1
end

* pin: into the source from the gate; stack: into the gate from the output
let pinp = vpgp#branch
let pinn = vpgn#branch
let stackp = vsp1#branch - vsj#branch
let stackn = vsn1#branch - vsj#branch
let outp = v(outp)
let outn = v(outn)
let vcm = v(vcm)
wrdata gate_op.dat pinp pinn stackp stackn outp outn vcm
.endc
.end
