Design review findings
======================

The plan was reviewed before design by reviewers who had no part in it, and a second review
of the plan raised four more cases. The table keeps each finding with the fix that the design
carries and the bench or row that covers it. Rows named here are those of
``signoff/tahr_gain.toml`` and its included limits.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - A cut-off leak gives 1e13 ohm or more at slow_cold, so the input pair's gate current
       pulls the gate down until the tail drops out.
     - serious
     - The leak stack is biased below threshold from a replica carrying about 10 pA derived
       from ibias. The input pair keeps 12 um2 of gate.
     - qfgdc (gate current, leak resistance, gate drop, all corners); rows gain_error,
       highpass_corner, mismatch_yield_18db
   * - R2
     - With two leak devices the leak's third harmonic reaches -48 dBc at 12 dB.
     - serious
     - Four devices per stack, split into a gate-side pair on vbl and an output-side pair on a
       bias that follows the output, so the stack current saturates at a few pA at either
       polarity.
     - thd_12db; qfg_leak_current (leak I-V over 0.3 to 0.9 V)
   * - R3
     - Gates and outputs at 0 V are a stable state when vcm is present before vdd.
     - serious
     - Two-phase reset: phase A holds the gates at vcm through transmission gates, phase B
       ties each gate to its output through a weak switch.
     - startup (vcm at 0.6 V and a full-scale sine from the first instant, every node at
       0 V), met at the four corners
   * - R4
     - A timer-only power-on reset releases before the OTA can run on a slow ramp, and does
       not re-arm on a dip.
     - serious
     - Release needs a supply detector (about 0.95 V), a bias detector, a vcm detector and a
       delay; the detectors re-arm phase A whenever an input drops.
     - startup; supply_trip; make robust runs 1 ms and 10 us ramps, a late ibias, a late vcm,
       a dip to 58 % and an overload at each corner (Design notes, Reset edge population). At
       fast_hot the dip stays above the falling trip, the detector's designed behaviour
       (Design notes, Reset edge population)
   * - R5
     - A low-resistance feedback reset switch leaves 5 to 31 deg of phase margin in phase B.
     - serious
     - The feedback switch is a 0.15/20 um pair, above 300 kohm at every corner.
     - loopreset, row phase_margin_reset
   * - R6
     - Overload or a gain change under signal leaves a charge on the gates that decays over
       seconds.
     - serious
     - The rst input restarts the reset sequence.
     - overload; func (rst pulsed at each code change)
   * - R7
     - The feedback factor is near 0.1 at every code, not 0.4 at 0 dB.
     - minor
     - Compensation sized for beta near 0.1.
     - loop0
   * - R8
     - gm/Id and the gate-node capacitance were optimistic.
     - minor
     - gm/Id below 0.85/(n UT), Cp of 1.2 pF in the budget.
     - bw18
   * - R9
     - Each output carries about 4.1 pF, not 2 pF.
     - minor
     - Second pole and Rz sized for 4.1 pF.
     - loop0, loopcm
   * - R10
     - 0.13 um switches lose their drive at mid-rail at slow_cold.
     - minor
     - Bank switches at L 0.5 um, the vcm reset switch at L 1 um, the feedback switch at
       L 20 um.
     - bw18 and gain at slow_cold; startup

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - Leak devices sharing one gate bias act as one long device, so a 0.3 V positive swing
       raises the stack current exponentially (45 nA at tt, schematic, in a throw-away deck of that first cut).
     - serious
     - The output-side pair takes its gates from a tracking bias one replica drop below the
       output, so one half of the stack limits the current at each polarity (5 pA at tt,
       23 pA at fast_hot).
     - qfgdc's leak I-V, row qfg_leak_current; the planted fault leak_shared_bias
   * - 2
     - A reset released with signal present stores the instantaneous input as an output offset.
     - serious
     - The gain decode drops every section enable, section 1 included, while the feedback
       switch is closed, so the whole bank sits on vcm until release.
     - func releases each reset at a peak of a full-scale input
   * - 3
     - The start-up figure passes an amplifier that never starts.
     - serious
     - startup prints no figure unless both outputs end within 30 mV of vcm, both reset
       switches are open and a 10 kHz input is amplified at the nominal gain.
     - startup, met at the four corners
   * - 4
     - The reset can release before vcm arrives and leave the gates near 0 V.
     - serious
     - A vcm detector in the reset holds phase A until vcm exceeds about 0.5 V.
     - startlate (vcm 100 us after vdd, code 3), row startup_late_vcm

Review before the core is drawn
-------------------------------

Once the whole circuit worked on the schematic at three corners, the plan for closing the
corners and drawing the core was reviewed again, hunting what breaks once the core is drawn
and extracted, at a new corner and at the limits.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - bw18 gave 1.07 MHz at ss, 1.08 V, 85 C with wcs passives, a corner that was not
       locked, 7 % above the row before any wiring was extracted.
     - serious
     - slow_hot is a locked corner. The Miller capacitors were cut from 2 pF to 1.35 pF, which
       the 90 deg phase margin allowed: bw18 at slow_hot is 1.54 MHz on the extracted OTA.
     - every row without a corners key, now at slow_hot; bw18, loop0, loopcm
   * - D2
     - The planted leak fault patched only the leak schematic, which the rows no longer
       simulate once the cell is drawn.
     - serious
     - The fault patches the schematic and the layout script together and rebuilds the
       layout. The layout fault (gate-side well tied to the output) patches the script alone.
     - faults check of both configurations
   * - D3
     - Transient runs stopped with "timestep too small" at reset edges; mc18 lost 12 of 100
       samples at slow_cold.
     - serious
     - Every reset node driven by less than a microampere carries a cap_cmim, the timer
       comparators have no positive feedback and drive 0.2 pF, rsv and rsf carry 0.1 pF, and
       the reset's logic is long-channel gates with 25 fF on each output in place of standard
       cells, so no edge is resolved in one time step. The ibias pin always has its reference
       diode. The population showed zero stops (Design notes, Reset edge population).
     - mc18 (100 of 100 must finish); startup at every corner; make robust
   * - D4
     - The supply detector tripped near 1.03 V at slow_hot, 50 mV under the lowest supply.
     - serious
     - The detector compares an rhigh divider's tap with an NMOS held at its zero-TC current
       density. It trips at 0.84 V (tt), 0.93 V (slow_cold), 0.92 V (slow_hot) and 0.76 V
       (fast_hot) on a 1 ms ramp.
     - own row supply_trip (bench trip) at the four corners; make robust
   * - D5
     - The output-side leak bias vbo was pulled down by picoamperes and settled milliseconds
       after every transient bench had ended.
     - serious
     - Both leak biases (vbl and each stack's vbo) now come from diodes at about 2 nA, so they
       settle within microseconds of power-up with no coupling capacitor.
     - own row leak_bias_release (bench vboset) at the four corners
   * - D6
     - Dropping every wire load of a drawn cell's nets would leave the wiring between cells
       counted nowhere.
     - minor
     - The top level keeps its estimated loads on the nets between cells. The drawn cells had
       no estimated loads of their own.
     - every extracted row
   * - D7
     - THD at 12 dB, 1.2 Vpp, 1 kHz gave -56.1 dBc at fast_hot: the leak stack saturated at
       23 pA against the feedback capacitor's current.
     - serious
     - The replica diode ran in its linear region at fast_hot (13 mV across it) and set three
       times the design current. Leak devices of 0.15/20 um on diodes of narrow fingers now
       hold the stack near 7 pA at every corner.
     - own row thd_1khz_leak (bench thd1k) at fast_hot, run at every corner

Review of the model, the logic and the faults
---------------------------------------------

The cases below were found while the model, the gain-decode logic and the last two planted
faults were built against the drawn core and the stock flow. Each was shown by a run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - A model that holds each bank section as a bare capacitor misses the transmission
       gates' resistance beside the 1 kohm source: at 18 dB and 1 MHz it read 0.17 dB above
       the transistors at slow_cold, a third of the agreement limit.
     - minor
     - Each section of the model has a switch of ron over its units, with ron read from a
       run of the bank at the same corner. The difference is 0.018 dB or less.
     - model_agreement (model) at the four corners
   * - M2
     - With the compensation resistor shorted, the open loop has a right-half-plane zero and
       the two-pole fit's error (0.0501) exceeded its first limit of 0.05, so such a fault
       would stop the bench instead of moving its second pole.
     - minor
     - Fit limit 0.1; the shorted resistor then gives p2_mhz 12.8 against 21.0 at tt.
     - model
   * - M3
     - A planted circuit fault that halves the Miller capacitors left every row met: loopcm
       gave 45.9 deg at fast_hot against 45, and loop0 73.2 deg.
     - minor
     - The fault draws both plates 15 x 15 um instead of 30 x 30 um, a quarter of Cc, which
       fails phase_margin_cm at every corner by 13 to 22 deg. Like every fault on a drawn
       cell, it patches the schematic and the layout script together.
     - faults check, miller_cap_quarter; the model bench prints gbw_mhz 63.6 and p2_mhz
       8.59 on it against 19.6 and 21.0 at tt
   * - L1
     - A section enable that misses the reset term (en1 = g1 or g0) keeps section 2 on the
       input through the reset at codes 1 to 3, and is unknown while g1 and g0 are unknown
       at power-up, so the reset stores the input on the gates.
     - serious
     - The reset gates every enable, so each is low while rsf is high whatever g1 and g0
       are. The logic bench drives g1 and g0 undriven, x and z during the reset and counts
       any unknown output as a failure. The planted fault logic_en1_in_reset is this slip,
       and the bench counts 22 failures on it.
     - logic_bench (logic); faults check, logic_en1_in_reset
   * - L2
     - The stock flow finishes and exits 0 with router violations left after its last
       iteration (seen with the router cut to one iteration: one violation).
     - serious
     - The violation count reads the router's report and checks it against the route step's
       metrics, and adds the antenna check and the kit's KLayout DRC of the final GDS.
     - logic_violations (flow)
   * - L3
     - A port without an input or output delay is untimed, and the slack of the rest passes.
     - serious
     - The timing step fails when any port is untimed or any driver lacks parasitics (shown
       with a port left out of the constraints).
     - logic_slack_slow, logic_slack_fast (flow)
   * - L4
     - The kit's density rules fail on the lone 100 um block (Activ at 7.6 % against 35 %).
     - minor
     - Waived for the block: density is judged on the whole chip after its fill. The flow
       runs the kit's main and extra rules without density, and says so.
     - logic_violations (flow)

Review of the signed-off design
-------------------------------

Once the whole specification had signed off, four reviewers read the netlists, layout, model
and logic (G1 to G7), and one more read the plan for the gate node and power-down (A1 to A5).
The table names what covers each finding now. A finding still open says so.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - id
     - finding
     - covered by
   * - G1
     - The gate-side well on g leaks about 3.4 pA at 85 C, in no netlist.
     - The well moved to vcm; spice/qfg_leak_wells.sp (from ``make wells``, checked against
       the GDS by ``make rules``) carries it; qfg_gate_drop with gmin at 1e-15; the gatei
       bench's table of the gate's current by contributor (Design notes, QFG gate node under
       a sustained signal).
   * - G2
     - The output offset grows about ten times under a sustained signal.
     - Row qfg_offset_signal (qsmc, 100 samples at slow_cold, quasi-static), unmet and in
       signoff/pending with three recorded attempts; ``make steady`` checks the quasi-static
       figures against one long transient of the same sample.
   * - G3
     - The leak sets the distortion below 1 kHz.
     - Rows thd_1khz_leak_worst (qstatic, worst of 0.3 to 1.2 Vpp, fast_hot) and
       thd_100hz_leak (stretch), the transient row thd_1khz_leak, ``make steady`` at 100 Hz
       and fast_hot, and ``make thdfreq`` (doc/thd_frequency.png).
   * - G4
     - The model's offset is the OTA's open-loop output.
     - The model bench takes vos from a closed-loop run in reset phase B, and row
       model_offset_signal compares model and transistors with 1 mV planted at the OTA input
       in both (tests/test_model.py, test_bench_reads_a_known_offset).
   * - G5
     - The model's internal states wind up when the output clips.
     - The OTA state is bounded in model/tahr_gain.va; row model_overload compares recovery
       with the transistors' overload bench; test_unbounded_state_winds_up shows the unbound
       model at 10.4 us against 0.29 us.
   * - G6
     - The layout-rule script's tests miss a factor of two.
     - tests/test_layout_rules.py: known-answer cases one grid either side of each rule's
       width, run and space, for every metal the script checks, and the latch-up distance
       with ties in and out of a well. Each of the six edits of the finding, made on a copy of
       measure/layout_rules.py, failed 1 to 22 of them (Design notes, Layout rule figures).
   * - G7
     - ``make func`` fails on a fresh clone.
     - Every target that simulates depends on ``layout``; both README commands run on a clean
       clone with an empty HOME before the CI run.
   * - A1
     - -60 dBc at 100 Hz cannot be met with this gate current.
     - thd_100hz_leak is a stretch row; the binding row is at 1 kHz at the worst amplitude;
       the gate current is budgeted by contributor (gatei).
   * - A2
     - The well diode brings 2.4 pA of simulator current.
     - qfgdc and gatei take the gate-node budget with gmin at 1e-15 and the wells beside both
       leak cells; qstatic and qsmc, with no diode in their netlist, run at the default gmin,
       where their figures agree with 1e-15 (Design failures, QFG gate node under a sustained
       signal).
   * - A3
     - A switch cannot stop an ideal bias source.
     - Not covered yet: open with the power-down issue.
   * - A4
     - The worst amplitude lies between the two named.
     - The quasi-static rows take the worst of seven amplitudes from 0.3 to 1.2 Vpp.
   * - A5
     - A 100 Hz transient to steady state does not fit CI.
     - Quasi-static benches in CI; ``make steady`` keeps the long transients.
   * - minor
     - reset_rearm is designed behaviour.
     - Recorded in the Design notes (Reset edge population, robust case 5) and taken off
       signoff/pending.
   * - minor
     - A misspelt model parameter is ignored.
     - The model bench fails on ngspice's unrecognised parameter
       (test_misspelt_parameter_fails).
   * - minor
     - The logic check compares functions but not rails; logic.sh exits 0 with failures;
       the flow's overrides are not written up; the output load is below en3's 121 fF;
       antenna, hold and slew figures are not read.
     - spice2v.py refuses a cell whose VDD is not on vdd or whose VSS is not on vss
       (tests/test_spice2v.py); ``make logic`` exits non-zero on any failed check, while the sign-off
       bench prints the count so that its row fails; the tracks,
       routing adjustment, fill and other overrides were removed after a run without each,
       and the die and core areas kept with the run that needs them (Design notes, Gain
       decode; Design failures, Gain decode); the loads come from bench/enload.sp
       (``make enload``); the flow prints hold slack, slew and capacitance violations and
       runs the kit's antenna deck; the routed block's LVS is not run, and run.sh says so.
   * - minor
     - Rows A and D of the OTA have no end dummies; the halves' routing is not mirrored;
       nothing compares the model's high-pass corner or second pole with the transistors.
     - Not covered yet: open with the power-down issue.
   * - minor
     - Inputs' common mode near either end of the pins' range: at slow_cold the amplifier
       stays dead after the reset, or THD misses at 12 dB.
     - The README and datasheet require the inputs' common mode at vcm, as in every bench.

Review of the gate-node design
------------------------------

One reviewer, given only the specification, the plan and a note on the new gate-node design
with its netlists and benches, worked the cases below through it before the leak cell was
redrawn, by analysis and with its own benches on the schematic (single samples unless a count
is given). The last column says what the design or its benches now do.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 50

   * - id
     - finding
     - severity
     - answer
   * - R1
     - The offset budget of 48.5 mV leaves out the OTA's offset: 1 mV planted at the OTA
       input gives 9.63 mV of output offset at full scale (quasi-static, slow_cold), and 20
       mc18 samples give an offset sigma of 2.23 mV right after the reset, about 21 mV from
       the OTA alone against an allowance of 13.8 mV.
     - serious
     - Confirmed, and the row is unmet: qsmc at slow_cold gives 47 of 100 samples within
       30 mV, sigma 49.0 mV under signal against 1.34 mV without, with an offset gain of 6
       to 11 over the corners (Design notes). Three attempts with larger devices are
       recorded; the one that met the offset left the leak biases unsettled at the reset's
       release. qfg_offset_signal stays in signoff/pending.
   * - R2
     - With the well on vcm the gate-side current follows (g - vcm) / UT, not n UT (n of
       0.94 to 1.01 from its own bench); the note's n = 1.3 got the sign of the shift wrong at
       tt and slow_hot.
     - minor
     - Corrected: the Design notes predict with UT and a refined offset gain; the
       quasi-static bench is the reference.
   * - R3
     - The OTA's tail leaves saturation below a gate level of about 0.53 V at slow_cold
       (-25 mV of margin at 0.50 V, +59 mV at 0.60 V).
     - minor
     - The gates settle at 0.573 to 0.620 V without signal and move under 6 mV with it
       (qstatic, every corner). The bench's levels under 0.55 V serve interpolation for
       samples whose gates sit low.
   * - R4
     - An overload without rst shifts the gates' charge and takes 15 to 25 ms to recover
       (its analysis); with rst the gates return within 0.1 mV.
     - minor
     - The datasheet asks for rst after an over-range and gives the recovery without it.
   * - R5
     - The recovery row is not at risk (3.04 us at slow_cold).
     - none
     - No change.
   * - R6
     - The reset's edges are clean at nominal process; XF2's charge is at most about 7 fC a
       side.
     - none
     - Releases with mismatch were not rerun; the mc18 population covers them.
   * - R7
     - The quasi-static bench leaves out the stack's internal nodes and interpolates an
       exponential over 12.5 mV steps (up to about 5 % of current); no long transient was
       reported.
     - minor
     - ``make steady`` runs the long transient beside the quasi-static figures of the same
       samples (Design notes, Steady state in a transient). The grid was not refined.
   * - R8
     - At the hot corners the phase-A PMOS switch XPR is the largest gate current; the
       fast_hot column leaves 0.73 pA; the switches' type and size are not weighed.
     - minor
     - The switch choice is in the directions table; the 0.75 pA at fast_hot is not traced,
       and the Design notes say so.
   * - R9
     - The o well was left out of the netlist to avoid a convergence failure.
     - minor
     - No well is in the top-level netlist now: the gate-node budget benches (qfgdc, gatei)
       place all three beside both cells at gmin 1e-15, and the Design notes give the o
       well's estimated leakage and capacitance on the output it loads.
   * - R10
     - gmin and the well choice are sound; hp gives 22.38 Hz at fast_hot with either gmin.
     - none
     - No change.
