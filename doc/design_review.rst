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
       fast_hot the dip stays above the falling trip, listed in signoff/pending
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
