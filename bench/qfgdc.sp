* tahr-gain QFG gate operating point
.param code=3
.include $ROOT/bench/acfix.sp

* spare leak stack on the top's own replica bias, gate side at vcm
vlg lg 0 {0.6 + 0}
vlo lo 0 {0.6 + 0}
xleak lg lo x1.xc.vbl vcm x1.xc.nbl 0 vdd vdd 0 qfg_leak

.control
save v(outp) v(outn) v(x1.xc.rsv) v(x1.xc.rsf) lgp#branch lgn#branch vlg#branch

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
else
  let ig = igp_a
  if ign_a gt igp_a
    let ig = ign_a
  end
  let ig_pa = ig * 1e12
  let rleak = 0.02 / (ilo - ihi)
  let rleak_gohm = rleak / 1e9
  let ileak_pa = 1e12 * vecmax(abs(ileak))

  * gate sits below the output by the gate current times the leak
  let gate_drop_mv = ig * rleak * 1e3
  print ig_pa rleak_gohm ileak_pa gate_drop_mv
end
.endc
.end
