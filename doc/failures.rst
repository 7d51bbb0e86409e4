Design failures
===============

Each entry is a failure met while designing the first cut, with its cause and the fix that the
design or the benches now carry. Every figure is from a schematic simulation: from the bench
named beside it (qfgdc, mc18 and the others in bench/, run with signoff sim), or else from a
throw-away deck of the block at the corner given, which is not kept in the repository.

Leak stack
----------

Shared leak bias conducts exponentially
   The first stack had four PMOS on one gate bias vbl in one n-well on the output. With the
   gate at 0.6 V and the output at 0.9 V the stack carried 45 nA at tt instead of picoamperes,
   because the devices act as one long transistor whose source-gate voltage rises by the whole
   swing. Fix: the output-side pair takes its gates from a bias vbo that sits one replica drop
   below the output and follows it through 0.2 pF, and the gate-side pair has its own well on the
   gate. The stack current now saturates at 5 pA at tt, 2.8 pA at slow_cold and 23 pA at
   fast_hot over an output swing of 0.3 to 0.9 V (qfgdc).

Thin-oxide NMOS cannot sink picoamperes at fast_hot
   The replica's reference current was first mirrored down with sg13_lv_nmos devices, which
   conduct nanoamperes at zero gate drive at ff and 85 C. Fix: the last mirror stage uses
   sg13_hv_nmos devices, whose off-current is far below the 10 pA reference.

Reference current too high for the high-pass corner
   References of 66 pA and then 40 pA gave a leak resistance of 1.0 to 2.5 Gohm at fast_hot,
   a high-pass corner above 100 Hz with the 1 pF feedback capacitor. Fix: the reference was cut
   to about 10 pA (5.7 pA at slow_cold, 15 pA at fast_hot).

Replica diode out of saturation at fast_hot
   The hv diode of the last mirror stage ran in its linear region at fast_hot, so the reference
   current did not follow the mirror ratio. Fix: a wider diode (4/2 um, two fingers), whose gate
   stays between 0.2 and 0.5 V over the corners.

OTA
---

Open-loop gain short of 60 dB
   With the input pair at L 0.5 um its output conductance limited the first stage to a gain of
   about 20 and the OTA to about 58 dB. Fix: the pair at L 1 um, the second-stage PMOS at L 1 um
   and the output sinks at L 4 um, which gives 64 to 65 dB.

Gain collapse at the top of the swing at slow_cold
   At 0.9 V out and 1.08 V supply the second-stage PMOS had 0.18 V across it and left
   saturation, which cost 4 dB of open-loop gain. Fix: the device was widened to 160 um, so it
   runs in deep weak inversion with a saturation voltage near 0.1 V.

Long sink carried more current than its ratio
   The L 4 um output sink carried 57 uA instead of 40 uA, because a long device conducts more
   per W/L than the L 2 um bias diode it mirrors. Fix: the width was set from simulation (24 um).

Benches
-------

Operating point lands in the latched-off state
   With gates and outputs at 0 V the amplifier is off, which also solves the DC equations, and
   the solver found that state. Nodesets did not hold it, and an operating point found by
   transient (optran) failed at slow_cold and at some codes. Fix: the small-signal benches pin
   each gate to 0.6 V through a 1e12 H bench inductor, which is open from 10 Hz up, and hold the
   reset timer capacitors charged to stand for a released reset. The benches print no figure
   unless the reset is open and the output common mode is within 50 mV of 0.6 V.

Transient benches
-----------------

Hard ADC switches stop the simulator
   The ADC sampling model first used ngspice ``sw`` switches. Their abrupt conductance steps
   cost about 100 time steps per microsecond and stopped one run with a timestep failure. Fix:
   the bench's track and clear switches are smooth conductances driven by one clock.

A failed measurement took the passing branch
   In ngspice's control language a ``let`` on a missing vector is skipped and an ``if`` on it
   takes the ``else`` branch, and vectors of the first plot vanish after ``linearize``. A bench
   could therefore write its data although the reset check had failed. Fix: each check vector
   is set to failing first and carried to later plots by the plot's name.

NaN at reset edges at slow_cold (open)
   Some transient runs stop with "timestep too small" at a reset edge: phase A or B ending, or
   the supply detector tripping. With ngspice's debug output on, the failing Newton iterations
   show a NaN in every node, so a device evaluation returns NaN. The stop then repeats down to
   the smallest step. The node that the message names is the first node of the netlist and says
   nothing about the cause. The failure is repeatable for one netlist and moves with any change.
   It hits about one run in ten of the 100-sample mismatch run at slow_cold, and some nominal
   runs of the reset block at every corner when the supply ramp time is varied. On the reset
   block alone it was traced to the supply detector: without the detector 0 of 96 ramps failed,
   against 9 of 96 with it, and a 0.1 pF capacitor on each detector node brought that to 2 of 96.
   On the mismatch run, KLU (8 of 100 failing), rshunt of 1e15 ohm (15), cshunt of 10 fF (11),
   a looser reltol and a smaller step limit did not remove it. On the reset block alone, cshunt
   of 10 fF and a 20 ns step limit cut the rate to 0 and 1 of 96; they were not tried on the
   other benches. The kit's PSP models are compiled with OpenVAF without voltage limiting, which
   is the suspected cause; it was not confirmed. The rows hit are listed in signoff/pending with
   the figures of the runs that finished.

Reset
-----

The figures below are from the schematic, from ``signoff sim`` of the robust, trip and mc18
benches into a run folder, or from the failing run's own deck rerun with more nodes saved.

Solver stops where a gate after a slow node begins to switch
   On the first cut, robust case 1 (10 us ramp) and case 4 (vcm late) stopped at tt with
   "Timestep too small ... trouble with node ibias", at 26.5 us and 111.9 us, and startup
   stopped at slow_cold at 41.5 us. In each, a slow node (a Schmitt trigger on its timer
   capacitor, or the vcm detector) was crossing the threshold of the sg13g2_inv_1 that followed
   it. A kit capacitor of 0.1 pF on every detector node, the rhigh divider and comparators
   without positive feedback cleared the 24 robust runs but one (slow_cold case 1, at 29.9 us),
   and 1 of 20 mc18 samples at slow_cold still stopped (sample 2, at 32.1 us, with the comparator
   output at 0.60 V and the standard inverter after it at 5 mV). Output drivers that slowed rsv
   and rsf to 0.1 us edges moved the stop to sample 4 (32.2 us, the same inverter starting to
   switch). That inverter alone replaced by a long-channel one with 25 fF on its output let the
   sample-4 deck finish. Every gate of the reset then became a long-channel gate (L 1 um) with
   a cap_cmim of 25 fF on its output, and each timer comparator drives 0.2 pF: the whole
   population (Reset edge population in the design notes) gave 2 stops in 224 runs, mc18 samples
   78 and 97 at slow_cold, at 30.4 and 31.6 us, both again as the follower of the phase-B
   comparator began to switch (its input at 0.57 V, its output at 5 to 6 mV), now a long-channel
   inverter. Either 0.2 pF on that follower's output or 0.1 pF on rsf let both decks finish.
   Fix: 0.2 pF on both comparator followers and 0.1 pF on rsv and rsf, so that the release
   spans several of the bench's 0.1 us steps; then 100 of 100 mc18 samples at slow_cold and all
   24 robust runs finished. The solver's node name is no guide: ibias is named in every stop,
   whatever switched. Why that first step of a gate's switching gives a NaN in the Newton
   iteration was not found; the kit's PSP models have no voltage limiting, which would let one
   wild iterate reach a bias where they return NaN.

Supply detector trips too close to the lowest supply
   The first detector tripped where vdd equalled the vgs of a 0.15/23 um NMOS at 0.5 uA, a
   current density far above its zero-TC point, so the trip rose with temperature: 1.03 V at
   slow_hot. Fix: an rhigh divider (0.52 of vdd) onto a 0.5/10 um NMOS at the 0.4 uA pull-up,
   near 10 uA per square, where vgs stays within 2 mV from -40 to 85 C. The rising trip is now
   0.932 V at slow_cold, 0.917 V at slow_hot, 0.840 V at tt and 0.755 V at fast_hot (trip bench).

A supply dip at fast_hot stays above the falling trip (open)
   At fast_hot a dip to 58 % of 1.32 V is 0.766 V, above the falling trip of 0.744 V, so the reset
   does not run again; the outputs stay within 4 mV of vcm through it (robust case 5). The trip
   follows the NMOS threshold, 0.755 V at ff against 0.932 V at ss; a pull-up current that rises
   with the process corner would narrow that spread, and was not tried.
