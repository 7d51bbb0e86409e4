* tahr-gain QFG gate current by contributor
.param code=3
.include $ROOT/spice/tahr_gain.sp
.include $ROOT/bench/acdrive.sp

* gates held at DC only, at vgh
* The solver lands on gates and outputs at 0 V without a hold. The bench finds the vgh at
* which the hold carries no current, which is where the gates settle. The charged timer
* capacitors stand for a released reset.
vgh gh 0 {0.6 + 0}
lgp x1.xc.gp gh 1e12
lgn x1.xc.gn gh 1e12
vhc1 x1.xc.xrst.c1 0 {vdd}
vhc2 x1.xc.xrst.c2 0 {vdd}

* well junctions of both leak cells, beside them
* The wells sit on vcm, o and vdd, none on a gate. Their diodes stay out of the top-level
* netlist, where they stopped slow_cold operating points; the gate-node budget takes them.
.include $ROOT/spice/qfg_leak_wells.sp
xwlp outn vcm vdd 0 qfg_leak_wells
xwln outp vcm vdd 0 qfg_leak_wells

* picoampere budget: ngspice's default gmin would add pA across every junction
.option gmin=1e-15

* copies of the devices on gp, alone
* Each copy's terminals follow the circuit's nodes through E sources, so the copies load
* nothing. The ammeter on the gate-side terminal reads the current that the device draws
* out of the gate node.
egp gx 0 x1.xc.gp 0 1

* input pair, gate terminal
vmp gx gpair 0
ed1 d1 0 x1.xc.xota.x1 0 1
ets ts 0 x1.xc.xota.ts 0 1
xpair d1 gpair ts 0 sg13_lv_nmos w=12u l=1u ng=4

* phase-A switches to vcm, open
vmnr gx gnr 0
vmpr gx gpr 0
ersv rv 0 x1.xc.rsv 0 1
ersvb rvb 0 x1.xc.rsvb 0 1
xnr gnr rv vcm 0 sg13_lv_nmos w=0.5u l=1u
xpr gpr rvb vcm vdd sg13_lv_pmos w=1u l=1u

* leak stack, its first device as drawn: channel and drain junction
vml gx gl 0
es1 s1 0 x1.xc.xlp.s1 0 1
xleak gl vb s1 vcm sg13_lv_pmos w=0.15u l=20u

* gate-side leak device, drain junction only
* Source and drain both on the gate: no channel current, two equal junctions to the vcm well.
vmj gx gj 0
evb vb 0 x1.xc.vbl 0 1
xjunc gj vb gj vcm sg13_lv_pmos w=0.15u l=20u

* weak reset switches, open
vmf1 gx gf1 0
vmf2 gx gf2 0
eo o 0 outn 0 1
ersf rf 0 x1.xc.rsf 0 1
ersfb rfb 0 x1.xc.rsfb 0 1
xf1 gf1 rf o 0 sg13_lv_nmos w=0.15u l=20u
xf2 gf2 rfb o vdd sg13_lv_pmos w=0.15u l=20u

.control
save lgp#branch vmp#branch vmj#branch vmnr#branch vmpr#branch vmf1#branch vmf2#branch vml#branch v(x1.xc.gp) v(outn) v(x1.xc.rsf)
* gate level where the hold current vanishes
dc vgh 0.5 0.62 1m
let hold = lgp#branch
meas dc vfree when hold=0
if length(vfree) eq 0
  echo "gatei: no gate level balances the gate's currents, no figure"
  quit 1
end
alter vgh = $&vfree
op
let pair_pa = vmp#branch * 1e12
let junction_pa = vmj#branch * 1e12 / 2
let nswitch_pa = vmf1#branch * 1e12
let pswitch_pa = vmf2#branch * 1e12
let nphase_a_pa = vmnr#branch * 1e12
let pphase_a_pa = vmpr#branch * 1e12
let stack_pa = vml#branch * 1e12
let sum_pa = pair_pa + nphase_a_pa + pphase_a_pa + nswitch_pa + pswitch_pa + stack_pa
let drop_mv = (v(outn) - v(x1.xc.gp)) * 1e3
let hold_pa = -lgp#branch * 1e12
let gate_v = v(x1.xc.gp)
let out_v = v(outn)
let rsf_v = v(x1.xc.rsf)
echo "gatei: currents out of gp, pA; the stack's term carries the balance, so the sum is near zero"
print pair_pa nphase_a_pa pphase_a_pa nswitch_pa pswitch_pa junction_pa stack_pa sum_pa hold_pa gate_v out_v drop_mv rsf_v
.endc
.end
