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

Leak bias diode out of saturation at fast_hot
   THD at 12 dB, 1.2 Vpp and 1 kHz was -56.1 dBc at fast_hot, set by the leak. The replica
   of 0.5/4 um needed only 13 mV of source-gate voltage for its 15 pA at ff and 85 C, so it
   ran with 13 mV from source to drain, in its linear region. A saturated stack device at the
   same bias carries three times as much, and the stack saturated at 22.7 pA, 1.5 times the
   reference instead of half of it (leakiv, fast_hot). Fix: leak devices of 0.15/20 um,
   which need more than 2 UT at every corner. THD is now -64.9 dBc (thd1k, fast_hot).

Leak biases settled milliseconds after the reset
   At power-up the outputs carried vbo up through its 0.2 pF, and only the picoampere sink
   pulled it back, so it settled over milliseconds, after every transient bench had ended.
   With the 0.15/20 um leak devices vbl did the same, 149 mV above its settled value when
   the reset released at slow_cold (vboset, interim design). A branch at nanoamperes enabled
   only during the reset cannot set the picoampere replica's level: a short diode's level
   at the bias mirror's 2 nA differed from it by -48 to +5 mV over the corners, because the
   ratio of the two currents ranges from 131 to 317. Fix: vbl and vbo both come from
   diodes carrying about 2 nA at all times, with the coupling capacitor removed. Both are
   within 2.4 mV of their settled values at release (vboset, every corner).

Wide-finger bias diodes spread the leak current
   With single-finger 4.8/2 um bias diodes the output-side pair's saturating current was
   1.6 pA at slow_hot and 9.6 pA at fast_hot, and the gate sat 48.9 mV under its output at
   slow_hot (qfgdc). The narrow-width effect of the 0.15 um leak devices differs from that
   of a wide diode over process and temperature. Fix: diodes of 16 fingers of 0.15 um, which
   keep the stack current within 5.7 to 8.4 pA over the four corners.

Leak cell DRC on the first drawing
   The kit's DRC found three kinds of violation. The Metal1 of the contacts on the shared
   s1 and s3 diffusions was under the 0.09 um2 minimum area (M1.d), so it was widened. The
   substrate tie ring was drawn as four strips with 0.3 um gaps, which left its pSD 0.24 um
   apart (pSD.b), so one pSD rectangle now covers each side. The ring's lower side was
   0.41 um from the nBuLay of the vdd well's tap (NBL.f asks 0.5 um), so it was moved down.

Gate drop too small for its unit check
   With the 2 nA bias diodes the gate sits 0.48 mV under its output at slow_cold (qfgdc,
   extracted), and signoff refused the figure as possibly missing its unit prefix. The
   qfgdc bench now lists gate_drop_mv as printed in mV, and vboset does the same for
   vbo_err_mv, which is also under 1 mV at some corners.

Timestep failure at the reset edge in the 4 ms benches
   thd1k at slow_cold on the extracted cell stopped with "Timestep too small" at 29.4 us,
   with a 2 us step limit and again with 0.5 us steps, and vboset stopped at tt and
   slow_cold with some step settings. This is the failure described under NaN at reset
   edges. thd1k runs with a 1 us step limit and vboset with 0.2 us print steps and a 1 us
   limit, which finished at every corner on the schematic and on the extracted cell.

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

QFG gate node under a sustained signal
--------------------------------------

These came from the qstatic, qsmc, qfgdc, gatei and vboset benches (``signoff sim``) while
the gate node was reworked, on the schematic unless the entry says otherwise.

A well on the gate leaked into it
   The gate-side pair's well was tied to g. Its junction to the substrate, in no netlist,
   carries about 3.4 pA at 85 C. Fix: the well sits on vcm, and measure/wells.py writes the
   drawn wells as the kit's ddnwpsub (spice/qfg_leak_wells.sp) for the gate-node budget
   benches. The gate now carries only drain junctions, which the MOS cards hold.

The kit's diode refused as a block
   spice/qfg_leak_wells.sp was first listed as a cell in signoff/tahr_gain.toml, and signoff
   refused it: its schematic has no .subckt ddnwpsub, which lives in the kit's diodes.lib.
   Fix: the decks include it above the cells, and the corner library brings ddnwpsub.

The wells' diodes stopped slow_cold samples
   With the wells' ddnwpsub beside each cell in the top-level netlist, 18 of 100 slow_cold
   samples of qsmc stopped at an operating point or a sweep point with railed outputs, each
   at a well's diode ("trouble with x1.xc.xwlp.xwo"). With the vcm well alone, 3 of the first
   11 stopped in the same way at gmin 1e-15, one where the solver moved from 1e-12 to 1e-15 at
   a point it had just solved, and with every well at the default gmin one of the first 11
   stopped at the AC operating point. The gate's figures do not move with gmin: gatei's
   currents and qstatic's shift and THD at slow_hot and fast_hot agree to 5 uV and 0.01 dB
   between 1e-12 and 1e-15. Fix: the wells stay out of the top-level netlist, none being on
   a gate; qfgdc and gatei, which take the gate-node budget at 1e-15, place them beside both
   cells, and qstatic and qsmc run at the default gmin.

Sweeps that started from a transient's state
   qstatic first measured Cf with a 10 ns transient from uic. With the wells added, the dc
   sweep that followed started from that state and converged to outputs at 1.8 V on a 1.2 V
   supply. Fix: Cf comes from a 1 MHz AC run at balanced outputs, with no transient.

Cold starts on the rail
   A dc sweep that starts on a rail solves its first point from scratch, and that failed
   for a fifth of the slow_cold samples. A loop closed through vd with a gain of 1 left the
   outputs apart by the input offset; with a gain of 1000 and no limit the solver found
   both outputs at the rail and vd at -47 V. Fix: the first operating point closes the loop
   through vd with a gain of 1000 limited to 30 mV, every run of vgc levels starts from
   there, and each sweep starts where the last one ended.

Fresh operating points at each gate level
   With the loop through vd at a gain of 1000, the operating point at some gate levels from
   0.5 to 0.5625 V failed for 4 of the first 16 slow_cold samples: gmin and source stepping
   failed, and ngspice fell back to a transient operating point, which leaves the 1e12 H
   holds open (the bench caught each: gates 28 mV off their hold). A gain of 100 helped one
   sample at one level, not the rest. Fix: one dc sweep walks every gate level and both
   halves of each, so each point starts from the last, and the loop's gain is 100. A run
   takes a minute.

A path that started from a fallback
   The first version of that path started open-loop at the crossing. For one slow_cold
   sample its first point fell back to a transient operating point, and the path kept a
   state whose hold currents were 3 pA off a fresh solution at the same node voltages (to
   5 uV). Its gates sat 47 mV low without signal, and no steady state was found above
   0.14 Vpp, where the long transient of the same sample settles at -51.5 mV of offset.
   abstol at 1e-14 changed neither solution. Checking the holds on every point of each
   half, with a fresh solution at each level, showed that the halves' own first points fall
   back too, for most samples at 0.5 V. Fix: the path starts as the crossing does, with the
   loop closed at a gain of 1, raises the gain to 100 and hands vd over to the sweep, and
   its hold currents at the crossing must agree with the crossing's own solution within
   50 fA (they agreed within 0.07 fA for the first two samples, one of which still fell back
   at its first point). That sample then gives -52.5 mV.

Fallbacks in the middle of a sweep
   With the path in place, 8 of 100 slow_cold samples gave no figure. In each, a sweep point
   that did not converge restarted from a fresh operating point, and ngspice fell back to a
   transient one. In the two samples inspected point by point (10 and 18) that was the
   path's first point: it sat off its hold, the next point held again, and the first point
   carries no figure. In sample 9 the fallback left a state whose hold currents at the
   crossing were 3.4 pA off. A larger itl2 (200) with finer crossing steps changed which of
   the first 18 samples failed, not how many. Fix: the slip check starts at the path's
   second point, and a sample that fails its checks runs once more at half the steps. Then
   99 of 100 give figures; sample 9 needs the second try. Sample 65 still fails: in the first
   try the path's first point fails every stepping and the transient fallback (timestep too
   small at node vcm) and the path ends 5.7 pA off; in the second try the AC operating point
   at the crossing fails the same way and leaves NaN node voltages, after which the deck runs
   on and writes its sweeps, and only ngspice's errors in the log stop signoff from taking a
   figure. The deck does not yet refuse a failed AC point itself (open).

Two states on the rail
   One slow_cold sample gave a first sweep point 19 mV off the second, on the rail, and the
   quasi-static script refused the block as not monotonic. Fix: the sweeps stop where the
   outputs reach 0.72 V apart (or 98 % of where they rail), past the 0.6 V that full scale
   needs. A slow_cold sample with 105 mV of offset under signal then needed 0.706 V, so the
   sweeps now run to 0.8 V.

The gate drop read low
   qfgdc gave the gate drop as the gate current times the stack's small-signal resistance:
   16.7 mV at tt, where the gates settle 25.4 mV under the outputs. The stack's resistance
   rises as the gate falls against vcm. Fix: qfgdc finds the hold level at which the holds
   carry no current and reports the gate's distance from its output there.

Output offset under a sustained signal (open)
   At steady state under a full-scale 1 kHz sine at 18 dB, the output offset of the 0.15/20 um
   stack has a sigma of 49.0 mV at slow_cold, against 1.34 mV without signal (qsmc, 100 samples). The two
   saturation currents of each stack differ by 20 % (sigma, the difference between the two
   cells), and the output moves by pi A / 4 per unit of that imbalance. Larger devices fix
   the offset (attempt 6, Design notes, QFG gate node under a sustained signal), but their
   gate capacitance leaves the leak biases 260 mV from their settled values when the reset
   releases at slow_cold. The row stays in signoff/pending.

Wide leak devices raised the fast_hot stack current
   With leak devices of 1/20 um and thin-oxide sinks of 2/20 um (attempt 4), the stack
   carried 19.9 pA at fast_hot against 8.2 pA at tt. The sink diode carried its 2 nA at
   25 mV, so its copies, with their drains high, ran nearly twice as high, and the wide bias
   diode's source-gate voltage fell under UT. Fix in attempts 5 and 6: sinks of 0.5/60 um
   and a stack L of 40 um, which doubles the diode's current density.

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

No operating point at ss, 1.32 V, -40 C
   At this corner crossing (``make crossings``, outside CI) the small-signal fixture finds no
   DC operating point for hp and qfgdc: gmin and source stepping fail, and the transient
   operating point leaves the nanoampere leak bias unsettled or stops. Three attempts on the
   hp deck of that crossing, run by hand from its run folder, are recorded here. A nodeset of
   vbl at 0.255 V (its settled value from a 3 ms power-up there): the stepping failed and the
   transient operating point stopped with "timestep too small". Iteration limits raised to
   1000 with 50 gmin and 50 source steps: every node came out NaN. Both together: NaN again.
   The case stays listed in signoff/pending. The circuit works there in a transient (startup,
   vboset), so the fault lies in reaching the DC point, not in the design.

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

NaN at reset edges at slow_cold
   Some transient runs of the first cut stopped with "timestep too small" at a reset edge:
   phase A or B ending, or the supply detector tripping, about one run in ten of the 100-sample
   mismatch run at slow_cold. With ngspice's debug output on, the failing Newton iterations
   show a NaN in every node, so a device evaluation returns NaN; the node that the message
   names is the first node of the netlist and says nothing about the cause. KLU, rshunt,
   cshunt and a looser reltol did not remove it. The reset was rebuilt so that no edge is
   resolved in one time step (Reset, below), and the mismatch run takes a 20 ns step limit
   (Reset, Stops return on the extracted core, and on the redrawn leak cell).

OTA gain-bandwidth
------------------

Bandwidth at 18 dB short of margin at slow_hot
   bw18 gave 1.07 MHz at slow_hot (ss, 1.08 V, 85 C), 7 % above its 1 MHz limit before any
   wiring is extracted, because the input pair's gm at 10 uA falls as UT rises. Fix: Cc from
   2 pF to 1.35 pF, which gives 1.54 MHz with the loop0 phase margin at 88.8 deg (bw18, loop0).

Power bench stopped with a Miller capacitor of 1.40 pF
   With Cc of 1.40 pF the power bench at tt stopped with "Timestep too small; time = 2.69941e-05
   ... trouble with node vcm" during the reset, and printed supply_uw = 0 because its check of
   the reset took the passing branch when the measure failed. With 1.35 pF and 1.45 pF it
   finished at 150.6 uW. This is the NaN at reset edges above, which moves with any change of
   the netlist.

OTA layout
----------

These failures came from ``signoff run signoff/core.toml --only drc,lvs,pex`` on the first
draw of ``layout/ota.py``. LVS matched on the first draw.

pSD gap between tie segments
   Each side of a ptap1 ring is a PCell of its own, 0.3 um apart on Activ, so their pSD lay
   0.24 um apart (pSD.b, 0.31 um, 6 places). Fix: a pSD rectangle bridges each joint.

Via stack pads under the minimum area
   The stack from the resistor to TopMetal1 had pads of 0.32 um square, 0.10 um2 on Metal2 to
   Metal4 against 0.144 um2 (M2.d, M3.d, M4.d). Fix: stacked pads of 0.4 um square.

TopVia1 cuts too close
   Two TopVia1 cuts 0.38 um apart failed TV1.b (0.42 um). Fix: cuts 0.48 um apart, with the
   Metal5 pad widened to keep 0.1 um of enclosure.

Two layout builds raced on one temporary file
   In the CI run of commit 5f1a02e, the planted Miller fault's build stopped in layout/ota.py
   with "No such file or directory: '/tmp/bondpad_code_pre.py'", so the fault was not
   caught. signoff builds the faults side by side, and the kit's PCell library writes its
   preprocessed code to that fixed name in the temporary folder and removes it after the
   import, so one KLayout run removed the other's file. The first CI run on the redrawn leak
   cell did not meet it. Fix: the Makefile gives each cell's KLayout run a TMPDIR of its own
   under build/tmp.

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

A supply dip at fast_hot stays above the falling trip
   At fast_hot a dip to 58 % of 1.32 V is 0.766 V, above the falling trip of 0.744 V, so the reset
   does not run again; the outputs stay within 4 mV of vcm through it (robust case 5). The trip
   follows the NMOS threshold, 0.755 V at ff against 0.932 V at ss; a pull-up current that rises
   with the process corner would narrow that spread, and was not tried. This was listed as
   open; it is the detector's designed behaviour, recorded in the Design notes (Reset edge
   population), and is no longer in signoff/pending.

Stops return on the extracted core
   With the drawn OTA and leak cells extracted, 2 of the first 26 mc18 samples at slow_cold
   stopped again (samples 12 and 15, at 34.2 and 33.5 us, near the reset release), with
   mc18's 100 ns step limit. The deck of sample 12 stopped at exactly 34.2302 us with gear
   alone, with gmin of 1e-15 and with maxord=2, and finished with trapezoidal integration or
   with a step limit of 50 ns or 20 ns; sample 15 finished with trapezoidal integration or
   50 ns. Fix: mc18 runs with a 50 ns step limit, and the whole population was run again on
   the extracted core (Reset edge population in the design notes).

Stops return on the redrawn leak cell
   In the CI run of commit f7befba, with qfg_leak redrawn, 3 of 100 mc18 samples at
   slow_cold stopped with "Timestep too small" at 30.5 to 33.5 us, near the reset release
   (samples 9, 15 and 79). Each of the three decks finished with a 20 ns step limit, and each
   with trapezoidal integration. Fix: mc18 runs with a 20 ns step limit.

Mismatch sample refused for a time that did not rise
   In the CI run after the 50 ns limit, sample 54 of mc18 at slow_cold finished, but its data
   held two steps 1e-15 s apart that printed with one time, and the offset script refuses a
   time that does not rise strictly. Fix: mc18 writes its record on a uniform 0.2 us grid
   (linearize); 56 samples at slow_cold then all finished and passed.


Power-down, first cut (not in this tree)
----------------------------------------

A first cut of pd was built and simulated while this tree's repairs were made, and was kept
out of it: nb to vss through a switch in bias, rstb = not (rst or pd) and the supply
detector's divider switched off in reset, pull-ups on x1 and x2 in the OTA, and
output-to-vcm transmission gates. Its own rows met at the four corners (11 nA from vdd with
pd high at tt, wake-up within 24 us, gain and offset after it within the gain and mismatch
limits), and the robust bench with five pd cases finished 44 of 44 runs.

The quasi-static benches became fragile with it
   With pd in the circuit, qstatic at tt and slow_hot needed source stepping for the path's
   first operating point and landed in states with each hold 3.3 pA off; a nodeset on the
   stacks' inner nodes fixed tt but moved slow_hot to gates 36 mV lower than the CI run
   before pd (3.59 against 4.98 mV of shift), where the model, fitted from block runs,
   disagreed by 5.9 dB of THD. Removing single devices changed which corners failed, so the
   cause was not found. The first cut waits for a quasi-static bench that finds one state.

Gain decode
-----------

These came from ``make flow`` (flow/run.sh) and the stock flow's logs under build/flow.

Power grid refused a 20 um core
   The first floorplan had a 20 um core in a 60 um die. The stock ihp-sg13g2 grid starts its
   TopMetal1 straps 13.6 um into the core and needs 40 um of strap width, so pdngen stopped
   with PDN-0185. Fix: a 60 um core in a 100 um die (DIE_AREA and CORE_AREA in
   flow/config.mk), which keeps the stock grid unchanged. The run: without either setting
   the floorplan stops at once ("No floorplan initialization method specified"); with the
   stock way of sizing a core instead, CORE_UTILIZATION = 40, the die is 45.2 um and the
   core 72.6 um2, and pdngen stops with PDN-0185 again (9.6 um of width for 40 um of straps).

Density rules fail on the lone block
   The kit's DRC with its density rules found seven global density minima on the 100 um
   block (AFil.g, GFil.g, M1.j to M5.j; Activ at 7.6 % against 35 %). Density is judged on
   the whole chip after its fill, not on a block of 12 cells. Fix: the flow runs the kit's
   main and extra rules with ``--no_density``; they find nothing.

The logic fault read as no value
   In the CI run of commit fb4227e, with logic.sh exiting 1 on any failed check, the planted
   logic fault (section 2 on during the reset) made the logic_bench row give no value
   instead of failing, and signoff counts that as no catch. Fix: the bench prints its count
   and exits 0 once it has run, so the row fails on the count; ``make logic`` passes
   --strict and exits 1 on any failed check.

Model
-----

The figures below are from ``signoff sim signoff/tahr_gain.toml model``, which simulates the
ota and qfg_leak cells from their extracted layout, or from the model's own make targets.

Bank switches left out of the first model
   The first model held each bank section as a bare capacitor. Its closed-loop magnitude at
   18 dB was above the transistors' by 0.17 dB at slow_cold and 0.14 dB at slow_hot at 1 MHz,
   against 0.05 dB at tt and fast_hot. At code 3 the transmission gates put 0.86 kohm in series
   with the bank at slow_cold and 0.30 kohm at tt, beside the 1 kohm source. A hand calculation
   from the OTA's measured open-loop gain at slow_cold gave the same +0.15 dB with the source
   alone and -0.03 dB with source and switches. Fix: each section of the model has a switch
   of ron over its units, with ron read from the gate-network run. The difference is now
   0.018 dB or less at the four corners.

Two-pole fit refused a shorted zero resistor
   With Rz shorted in a copy of the extracted OTA netlist at tt, the open-loop response has a
   right-half-plane zero, and the fit's rms log error was 0.0501 against its first limit of
   0.05, so the bench stopped without a figure. A circuit fault on Rz should show as a moved
   second pole instead. Fix: a limit of 0.1. The fit then gives p2_mhz 12.8 against 21.0, and
   Cc halved gives gbw_mhz 36.4 against 19.6.

Step record beyond the swing
   The first step record stepped the output from 0 to 1 V differential, 1.1 V and 0.1 V on
   the two sides, beyond the model's swing limits, and it settled 3 % short. Fix: a first step
   to -0.5 V, then the recorded step to +0.5 V.
