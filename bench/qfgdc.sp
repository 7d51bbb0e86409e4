* tahr-gain QFG gate operating point
.param code=3
.include $ROOT/spice/tahr_gain.sp
.include $ROOT/bench/acdrive.sp

* gates held at DC only, at vgh
* As in bench/acfix.sp, with the hold level free: the bench finds the vgh at which the holds
* carry no current, which is where the gates settle. The charged timer capacitors stand for
* a released reset.
vgh gh 0 {0.6 + 0}
lgp x1.xc.gp gh 1e12
lgn x1.xc.gn gh 1e12
vhc1 x1.xc.xrst.c1 0 {vdd}
vhc2 x1.xc.xrst.c2 0 {vdd}

* spare leak stack on the top's own replica bias, gate side at vcm
vlg lg 0 {0.6 + 0}
vlo lo 0 {0.6 + 0}
xleak lg lo x1.xc.vbl vcm x1.xc.nbl 0 vdd vdd 0 qfg_leak

* well junctions of both leak cells, beside them
* The wells sit on vcm, o and vdd, none on a gate. Their diodes stay out of the top-level
* netlist, where they stopped slow_cold operating points; the gate-node budget takes them.
.include $ROOT/spice/qfg_leak_wells.sp
xwlp outn vcm vdd 0 qfg_leak_wells
xwln outp vcm vdd 0 qfg_leak_wells

* picoampere budget: ngspice's default gmin would add pA across every junction
.option gmin=1e-15

.control
save v(outp) v(outn) v(x1.xc.gp) v(x1.xc.gn) v(x1.xc.rsv) v(x1.xc.rsf) lgp#branch lgn#branch vlg#branch

* spare leak output swept over the full swing; the amplifier rides along
dc vlo 0.3 0.9 0.01
let ileak = -vlg#branch
let igp = abs(lgp#branch)
let ign = abs(lgn#branch)
let vmid = (v(outp) + v(outn)) / 2
meas dc outp_v find v(outp) at=0.6
meas dc vmid_v find vmid at=0.6
meas dc rsv_v find v(x1.xc.rsv) at=0.6
meas dc rsf_v find v(x1.xc.rsf) at=0.6
meas dc igp_a find igp at=0.6
meas dc ign_a find ign at=0.6
meas dc ilo find ileak at=0.59
meas dc ihi find ileak at=0.61
meas dc i_low find ileak at=0.3
meas dc i_high find ileak at=0.9
echo "qfgdc: leak current at o = 0.3 V $&i_low A, at 0.9 V $&i_high A"
echo "qfgdc: gate current gp $&igp_a A, gn $&ign_a A"

if rsv_v gt 0.3 or rsf_v gt 0.3 or vmid_v lt 0.55 or vmid_v gt 0.65
  echo "qfgdc: no working operating point, no figure"
  quit 1
else
  let ig = igp_a
  if ign_a gt igp_a
    let ig = ign_a
  end
  let ig_pa = ig * 1e12
  let rleak = 0.02 / (ilo - ihi)
  let rleak_gohm = rleak / 1e9
  let ileak_pa = 1e12 * vecmax(abs(ileak))

  * linear estimate: gate current times the leak resistance
  let gate_drop_lin_mv = ig * rleak * 1e3
  print ig_pa rleak_gohm ileak_pa gate_drop_lin_mv
end

* free gate level: where the holds carry no current
* The stack's resistance rises as the gate falls against vcm, so the linear estimate reads
* low once the drop passes a few UT.
dc vgh 0.45 0.65 1m
let hold = lgp#branch
meas dc vfree when hold=0
if length(vfree) eq 0
  echo "qfgdc: no gate level balances the gate's currents, no figure"
  quit 1
end
set vf = "$&vfree"
alter vgh = $vf
op
let apart_p = (v(outn) - v(x1.xc.gp)) * 1e3
let apart_n = (v(outp) - v(x1.xc.gn)) * 1e3
let gate_apart_mv = apart_p
if abs(apart_n) gt abs(apart_p)
  let gate_apart_mv = apart_n
end
let gate_drop_mv = abs(gate_apart_mv)
echo "qfgdc: gates settle at $vf V; output less gate, positive with the gate below"
print gate_apart_mv gate_drop_mv
.endc
.end
