Design notes
============

These notes give the figures that set the sizes. Unless a section says otherwise, a figure is
from the schematic with estimated wire loads, simulated by ``signoff sim
signoff/tahr_gain.toml BENCH --corner CORNER`` on the commit that adds it.

QFG gate operating point
------------------------

The qfgdc bench holds each gate at DC only and finds the hold level at which the holds carry
no current, which is where the gates settle, with every junction on the gate in the netlist and
gmin at 1e-15. It reports how far each gate sits from its output there (row qfg_gate_drop). It
also prints the earlier linear estimate, the hold current at 0.6 V times the stack's resistance,
which reads low once the drop passes a few UT. A spare leak stack on the amplifier's own bias
gives the leak's I-V with its gate side at 0.6 V and its output side swept from 0.3 to 0.9 V.
The figures below are from ``signoff sim signoff/tahr_gain.toml qfgdc --corner CORNER`` on the
commit that adds the gate-node section below, ota and qfg_leak extracted.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - hold current at 0.6 V (pA)
     - 2.15
     - 0.075
     - 2.18
     - 0.43
   * - leak small-signal resistance (Gohm)
     - 7.76
     - 5.69
     - 11.5
     - 7.87
   * - largest leak current, output 0.3 to 0.9 V (pA)
     - 6.87
     - 7.41
     - 5.94
     - 8.28
   * - linear estimate of the gate drop (mV)
     - 16.7
     - 0.43
     - 25.1
     - 3.37
   * - output less gate where the gate settles (mV)
     - 25.4
     - 5.70
     - -11.6
     - -1.08

At slow_hot and fast_hot the phase-A PMOS switch pushes more current into the gate than the
input pair draws, so the gate settles above its output. The contributors are in the section
QFG gate node under a sustained signal. The plan's 50 mV bound on the gate drop leaves room for
a gate area twice the 12 um2 used, so the input pair was sized for open-loop gain (L 1 um)
rather than held to the smallest gate.

Leak stack
----------

The stack has four devices of 0.15/20 um (3 um2 each). The gate-side pair is biased from vbl,
one diode drop below vcm, and sits in a well tied to vcm. The output-side pair is
biased from vbo, one diode drop below the output, and sits in a well tied to the output. One
pair therefore limits the current at each polarity of the output swing, and the stack
current saturates near 7 pA instead of growing with the swing.

Each bias diode is 16 fingers of 0.15/2 um carrying a copy of the 2 nA hv diode current in
leak_bias. The stack current is set by the ratio of the diode to the leak devices: 16
fingers at L 2 um against two in series at L 20 um. Fingers as narrow as the leak devices
keep that ratio within 5.7 to 8.4 pA over the corners. At 2 nA the bias nodes settle within
microseconds, at power-up and after every reset, and vbo follows the output at signal
frequencies through the diode alone.

The leak's I-V is close to I_sat tanh(V / 2 UT), so its resistance at the origin is about
2 UT / I_sat. Its harmonic current grows with I_sat, while the gate drop grows with the
resistance. The diode's 16 fingers balance the two: the gate drop at slow_hot and the THD
at 1 kHz at fast_hot keep similar margins.

.. list-table::
   :header-rows: 1

   * - figure (bench, schematic)
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - THD at 12 dB, 1.2 Vpp, 1 kHz, 2 to 4 ms (thd1k, dBc)
     - -66.4
     - -65.4
     - -67.2
     - -64.9
   * - vbo at reset release against 3 ms later (vboset, mV)
     - 1.51
     - 0.89
     - 0.74
     - 0.18
   * - vbl at reset release against 3 ms later (vboset, mV)
     - -2.40
     - -0.74
     - -0.96
     - -0.46
   * - largest stack current, one cell alone (leakiv, pA)
     - 6.86
     - 7.41
     - 5.99
     - 8.37

On the same schematic, hp gives a high-pass corner of 22.6 Hz at fast_hot, gain at code 3
gives -0.049 dB (tt), -0.052 dB (slow_cold), -0.066 dB (slow_hot) and -0.051 dB (fast_hot),
and thd12 gives -75.1 dBc at slow_cold. A 20-sample mc18 run at slow_cold finished 17
samples, all passing, with offsets from -3.4 to +3.1 mV; the other three stopped with the
timestep failure described under Design failures. That was before the reset was rebuilt;
the population on the extracted core finished every sample (Reset edge population).

The thd1k bench loads each output with 2 pF and the ADC's 1 pF through 1 kohm in track
mode, without the ADC clock, so a 4 ms run takes seconds. It writes its record only if the
reset is open and vbl moves less than 2 mV over the record.

Leak cell layout
----------------

layout/qfg_leak.py draws the cell from the kit's PCells, one device at a time, and wires it
with rectangles and vias on Metal1 and Metal2. You build it with
``make build/gds/qfg_leak.gds`` and match it with ``signoff extract signoff/core.toml
qfg_leak``, which writes build/extracted/qfg_leak.spice.

.. list-table::
   :header-rows: 1

   * - group
     - devices
     - well
     - ties
   * - gate-side pair
     - XL1, XL2 in one row, sharing the s1 diffusion
     - NWell on vcm
     - ntap strip along the row, clear of the g line
   * - output-side pair and bias diode
     - XL4, XL3 in one row sharing s3; XD1 (16 fingers) above
     - NWell on o
     - ntap strip above the diode
   * - reset switch
     - XF1 in the substrate, XF2 below it
     - NWell on vdd for XF2
     - ntap strip under XF2, ptap strip between XF1 and XF2
   * - vbo sink
     - XS1, thick oxide
     - substrate
     - ptap beside it

A ptap ring on Metal1 surrounds the cell, and every tie of the substrate is vss. Each port
is labelled on Metal1 in the top cell.

.. list-table::
   :header-rows: 1

   * - port
     - use
   * - g
     - QFG gate, gate-side end of the stack
   * - vcm
     - common-mode reference, well of the gate-side pair
   * - o
     - amplifier output, output-side end, well of the output-side pair and the diode
   * - vbl
     - gate-side bias from leak_bias
   * - nbl
     - gate of the vbo sink, from leak_bias
   * - rsf, rsfb
     - reset switch gates
   * - vdd, vss
     - supplies; vss is every substrate tie

The cell is 769.6 um2 with 39.0 fF of wiring, clean in the kit's DRC, and matches its
schematic (8 devices after parallel fingers are merged), from ``signoff run
signoff/core.toml --only drc,lvs,pex`` on the commit that moves the gate-side well to vcm. The
script takes the device sizes from constants at its top and places each row from the PCells'
own geometry. The extracted wiring capacitance of each net, summed over its neighbours, is
below.

.. list-table::
   :header-rows: 1

   * - net
     - g
     - o
     - s1
     - s2
     - s3
     - vbo
     - vbl
   * - wiring capacitance (fF)
     - 0.61
     - 14.1
     - 0.13
     - 0.34
     - 0.13
     - 16.8
     - 7.98

With the well on vcm, the gate-side gate poly over the well couples to vcm, not g, and g keeps
0.61 fF, 0.39 fF of it to vss. The wiring adds under 0.01 % to the 10 pF of the gate node.

With the layout key set, every row simulates the extracted cell. The figures below are from
the extracted qfg_leak of the first drawing, with its gate-side well on g, and the other
blocks on the schematic; the section QFG gate node under a sustained signal has those of the
present cell.

.. list-table::
   :header-rows: 1

   * - figure (bench)
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - gate below its output (qfgdc, mV)
     - 16.8
     - 0.48
     - 24.8
     - 2.10
   * - leak small-signal resistance (qfgdc, Gohm)
     - 7.76
     - 5.69
     - 11.4
     - 7.80
   * - largest stack current, one cell alone (leakiv, pA)
     - 6.88
     - 7.41
     - 5.99
     - 8.34
   * - THD at 12 dB, 1.2 Vpp, 1 kHz (thd1k, dBc)
     - -66.3
     - -65.5
     - -67.1
     - -64.8
   * - vbo at reset release against 3 ms later (vboset, mV)
     - 0.07
     - 0.46
     - 0.04
     - 0.38
   * - gain error at code 3 (gain, dB)
     - -0.054
     - -0.057
     - -0.070
     - -0.056

On the extracted cell, hp gives 22.6 Hz at fast_hot and thd12 -75.2 dBc at slow_cold. A
20-sample mc18 run at slow_cold finished every sample, all passing, with offsets from -2.2 to
+6.8 mV. loopreset gives 78.4 to 90.9 deg over the four corners, startup settles in 0 us at
tt, slow_hot and fast_hot, tran18 gives -0.062 dB at slow_hot and overload recovers in
3.2 us at slow_cold.

QFG gate node under a sustained signal
--------------------------------------

Each gate reaches its output through a leak stack whose current saturates near 7 pA. Under a
sustained signal the stack's current, averaged over a period, must carry the gate's own DC
current, so the leak sets the gates' DC, the outputs' DC and the distortion below 1 kHz. This
section gives the gate's current, the analysis, the quasi-static bench that checks it, and the
attempts at the offset row. Figures are from ``signoff sim`` on the commit that adds this
section, extracted ota and qfg_leak, unless a line says otherwise.

Gate current by contributor
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The gatei bench holds both gates at the level where the gates settle (as qfgdc does), with
gmin at 1e-15 and the drawn wells beside both leak cells. It copies each device on gp, driven
through E sources from the circuit's own nodes, and reads the current that each copy draws out
of the gate. ``signoff sim signoff/tahr_gain.toml gatei --corner CORNER``:

.. list-table::
   :header-rows: 1

   * - current out of gp (pA)
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - input pair, gate
     - 2.26
     - 1.01
     - 1.15
     - 4.76
   * - phase-A NMOS switch to vcm (XNR), open
     - 0.040
     - 0.005
     - 0.042
     - 0.351
   * - phase-A PMOS switch to vcm (XPR), open
     - -0.259
     - -0.024
     - -2.39
     - -5.93
   * - phase-B NMOS switch (XF1), open
     - 0.018
     - 0.002
     - 0.019
     - 0.613
   * - phase-B PMOS switch (XF2), open
     - -0.032
     - -0.003
     - -0.295
     - -0.735
   * - drain junction of XL1
     - 0.010
     - 0.006
     - 0.029
     - 0.019
   * - leak stack, which carries the balance
     - -2.03
     - -0.98
     - 1.48
     - 0.19
   * - gate level (V)
     - 0.5729
     - 0.5995
     - 0.6199
     - 0.5973
   * - output less gate (mV)
     - 25.4
     - 5.70
     - -11.6
     - -1.08

At fast_hot the copies' currents sum to -0.75 pA where the circuit's sum is zero; that
remainder was not traced. The input pair sets the gate's current at tt and slow_cold, the
phase-A PMOS switch at the hot corners, where its junction leaks more than the pair's gate
draws, so the gate settles above its output.

No well is on a gate. ``make wells`` writes the cell's three NWells as the kit's ddnwpsub
(spice/qfg_leak_wells.sp, generated by measure/wells.py from the GDS); qfgdc and gatei place
them beside both cells. A throw-away deck of the three diodes alone, gmin at 1e-15, gave each well's current at
0.6 V (vdd's at 1.2 V) and its capacitance at 1 MHz; at 27 C each carries under 0.01 pA:

.. list-table::
   :header-rows: 1

   * - well
     - area (um2)
     - round (um)
     - current at 85 C (pA)
     - capacitance at 85 C (fF)
   * - on o, output-side pair
     - 150.48
     - 90.80
     - 6.7
     - 48
   * - on vcm, gate-side pair
     - 102.41
     - 88.50
     - 6.1
     - 45
   * - on vdd, XF2 (at 1.2 V)
     - 51.26
     - 47.52
     - 3.3
     - 23

The o well loads a driven output with 48 fF beside its 2 pF, and the vcm well a driven
reference, so neither moves a row. They stay out of the top-level netlist: with their diodes
there, slow_cold operating points stopped (Design failures, QFG gate node under a sustained
signal).

Analysis
~~~~~~~~

Take one side, with the output a sine of amplitude A = 0.3 V about a DC level d above its
gate, the gate current I_G out of the gate, the output-side saturation current I_o and the
gate-side one I_g. vbo follows the output, so I_o is fixed; vbl follows vcm, so I_g grows as
exp((g - vcm) / UT), with the slope of one UT because the gate-side well sits on vcm. Once A is
many UT, the stack carries I_o for the fraction p = 1/2 + asin(d / A) / pi of the period and
-I_g for the rest, and the gate settles where

    I_o p - I_g (1 - p) = I_G

With the outputs balanced (d near 0), I_g settles at I_o - 2 I_G, so the gate's DC moves
from its level without signal by

    dV_g = UT ln((I_o - 2 I_G) / I_g0)

where I_g0 is the gate-side current at the gate's level without signal. An input offset V_os
moves the gates apart; each side's d must then move until the gate-side current follows, which
multiplies the offset by

    G = 1 + pi A I_g / (2 UT (I_o + I_g))

about 6 to 11 over the corners at full scale, against 1 without signal. A mismatch that
tips one stack's I_o against its I_g by a fraction e moves that output by pi A e / 4, so the
differential offset has a sigma of pi A / 4 times the sigma of e_p - e_n. The leak2 deck (a
throw-away mismatch deck of both cells at slow_cold) gave that sigma as 20.6 %, so
48.5 mV of output offset from the leak alone, where 97 of 100 within 30 mV needs about 13.8
mV in all.

The saturated stack current is a square wave of amplitude about I_sat = (I_o + I_g) / 2, whose
third harmonic, 4 I_sat / (3 pi), flows into Cf at 3f. The loop puts it at the output, so

    HD3 = 2 I_sat / (9 pi^2 f Cf A)

which is -65.6 dBc at 7 pA, 1 kHz, 1 pF and full scale, and 20 dB worse at 100 Hz. Below
full scale the stack is less saturated, and the worst amplitude falls between 0.45 and 0.6
Vpp. -60 dBc at 100 Hz would need I_sat under 1.33 pA, while holding the gate needs I_sat
above 2 I_G, up to 9.5 pA at fast_hot: no stack current meets both, so the 100 Hz row is a
stretch row.

.. list-table::
   :header-rows: 1

   * - figure
     - source
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - gate shift at full scale (mV)
     - analysis
     - +4.8
     - -5.1
     - -2.4
     - +5.5
   * -
     - qstatic
     - +3.3
     - -5.9
     - -5.0
     - +3.2
   * - THD at 1 kHz, 1.2 Vpp (dBc)
     - analysis
     - -65.8
     - -66.0
     - -68.5
     - -63.4
   * -
     - qstatic
     - -69.5
     - -67.3
     - -67.4
     - -64.6
   * - THD at 1 kHz, worst of 0.3 to 1.2 Vpp (dBc)
     - qstatic
     - -66.5
     - -62.4
     - -65.3
     - -62.7
   * - THD at 100 Hz, worst of 0.3 to 1.2 Vpp (dBc)
     - qstatic
     - -46.5
     - -42.4
     - -45.3
     - -42.7
   * - offset gain at full scale
     - analysis
     - 6.3
     - 10.9
     - 10.2
     - 8.8

The model bench, with 1 mV planted at the OTA input, gave an offset gain of 5.1 at tt
(quasi-static, model and transistors agreeing within 0.05 mV); the design review's reviewer
found 9.63 at slow_cold. The analysis takes the stack as a hard limiter, so it reads the
shift within 3 mV and the THD within 4 dB of the bench, which is the reference.

Quasi-static bench
~~~~~~~~~~~~~~~~~~

A transient to steady state takes hundreds of milliseconds (the time constant is about
pi A Cf / (2 I_sat), 60 to 70 ms), so CI runs bench/qstatic.sp instead. It holds both gates at
DC only, at vgc + vd/2 and vgc - vd/2, and closes the loop through vd to find the outputs'
crossing. One dc sweep then walks 13 gate levels from 0.5 to 0.65 V and, at each, sweeps vd out
from the crossing until the outputs are 0.8 V apart (or at 98 % of where they rail), one way
and then the other. Each point of the sweep starts from the last, because fresh solutions
failed for some slow_cold samples (Design failures). A sample whose path fails the bench's own
checks (gates off their hold, or hold currents at the crossing off the crossing's own
solution) runs once more at half the steps, and gives no figure if that fails too. The hold currents are the stacks' and the
gates' net DC currents at each output level, with the sample's mismatch.
measure/quasistatic.py interpolates them, averages them over an output sine, and solves for
the gates' common mode and the outputs' DC level at which both averages are zero, at seven
amplitudes from 0.3 to 1.2 Vpp, each from the last. It prints the gate shift, the output
offset and the THD of the current into the gate at 1 kHz and 100 Hz. Cf comes from a 1 MHz AC
run of one unit capacitor at the corner. The bench leaves out the stack's internal nodes and
interpolates the exponential over 12.5 mV steps. ``make steady`` checks it against a long
transient.

Rows qfg_gate_shift (every corner), qfg_offset_signal (qsmc, 100 samples at slow_cold),
thd_1khz_leak_worst (fast_hot) and thd_100hz_leak (fast_hot, stretch) read it.

Directions
~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 28 12 60

   * - direction
     - taken
     - reason
   * - no well on the gate
     - yes
     - The gate-side pair's well moved from g to vcm; the gate keeps only drain junctions
       (0.01 to 0.03 pA).
   * - each saturation current referred to its own terminal
     - in part
     - vbo follows the output through its diode, so I_o does not follow the gate. vbl follows
       vcm, so I_g follows the gate: that is what lets the gate settle at all under signal,
       at a shift of UT ln((I_o - 2 I_G) / I_g0), under 6 mV. Referring vbl to the gate
       would leave the two saturation currents fixed and the balance to the output's DC.
   * - device area for matching
     - tried, not kept
     - Attempt 6 met the offset in partial populations, but its gate capacitance left the
       leak biases unsettled at the reset's release (attempts table).
   * - the input pair's share of I_G
     - kept
     - The pair's gate current is 1 to 4.8 pA; a smaller gate costs open-loop gain and does
       not remove the phase-A switch's share at the hot corners.
   * - Cf and I_sat against the feedback current
     - kept
     - Cf is one 1 pF unit at every code, so the leak's THD is the same at every gain. A
       larger Cf costs area in every bank section; a smaller I_sat leaves the gate at the hot
       corners, where the phase-A switch pushes up to 5.9 pA.
   * - the phase-A switches
     - kept
     - XPR, open, pushes 5.9 pA into the gate at fast_hot. A smaller PMOS, or an NMOS
       alone, was not tried: the gate-side current already follows the gate and absorbs it
       with a shift under 6 mV.

Attempts at the offset row
~~~~~~~~~~~~~~~~~~~~~~~~~~

Each attempt was simulated on the schematic, populations at slow_cold with the quasi-static
bench unless the line says otherwise. Attempt 1 is the design.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - attempt
     - sizes
     - result
   * - 1
     - stack 0.15/20 um, bias diodes 16 fingers of 0.15/2 um, hv sinks 4/2 um
     - 47 of 100 samples within 30 mV, sigma 49.0 mV under signal against 1.34 mV without
       (99 samples; sample 65 gave no figure, an operating point fails in each try); the worst
       sample's gate shift 24.8 mV, and 13 of the 99 have the leak's THD at 1 kHz above
       -60 dBc (worst -58.4 dBc)
   * - 2
     - gate-side pair 0.3/40 um, vbo diode 32 fingers of 0.15/4 um, thin-oxide sinks 2/20 um
     - 15 of 17 samples within 30 mV (sigma about 21 mV); the stack reached 16.6 pA, which
       fails THD at 1 kHz
   * - 3
     - attempt 2 with the output-side pair 0.3/40 um and the vbl diode 16 fingers of 0.3/4 um
     - 15.8 to 16.9 pA at fast_hot, THD at 1 kHz -56.8 dBc
   * - 4
     - stack 1/20 um, 1 um diode fingers, thin-oxide sinks 2/20 um
     - 19.9 pA at fast_hot against 8.2 pA at tt: the sink diode ran at 25 mV (Design
       failures)
   * - 5, 6
     - stack 1/40 um, diodes 11 and 10 fingers of 1/2 um, thin-oxide sinks 0.5/60 um
     - Attempt 6: gate drop 41.5 mV at tt, THD at 1 kHz -62.3 dBc at fast_hot, all 18
       samples of two partial populations within 30 mV (sigma 8.6 to 11 mV); its drawn
       cell was 1707.6 um2, DRC and LVS clean. But vbl and vbo settle in 80 to 120 us at
       slow_cold against a reset release at 32 us, so leak_bias_release fails: 260 mV at
       slow_cold, 111 mV at tt

Attempt 6 would need a reset that waits for the leak bias, a change to the reset's timers
and to the power-up rows that was not made here. The row qfg_offset_signal stays in
signoff/pending with attempt 1's figure.

Steady state in a transient
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make steady`` runs bench/steady.sp for 0.4 s, about six of the leak's time constants, with
a 1.2 Vpp sine on the inputs from the first instant, the reset running as at power-up, and
reads the output offset and the gates over the last ten periods. The same samples then run
through qsmc. The THD of the last 20 periods is from measure/thd.py. Figures are on the
schematic with ota and qfg_leak extracted, from ``make steady`` on the commit that adds this
section (the quasi-static column from the qsmc runs of the same samples).

.. list-table::
   :header-rows: 1

   * - slow_cold, 1 kHz, 18 dB, 1.2 Vpp
     - sample 1, transient
     - sample 1, quasi-static
     - sample 2, transient
     - sample 2, quasi-static
   * - output offset (mV)
     - +105.25
     - +105.61
     - -51.54
     - -52.53
   * - offset change over the last 10 ms (mV)
     - +0.097
     -
     - -0.106
     -
   * - gp, gn at steady state (V)
     - 0.5947, 0.5962
     - 0.5938, 0.5953
     - 0.5931, 0.5936
     - 0.5922, 0.5926
   * - THD at 1 kHz (dBc; transient whole amplifier, quasi-static leak alone)
     - -63.62
     - -64.97
     - -66.00
     - -67.01

.. list-table::
   :header-rows: 1

   * - fast_hot, 100 Hz, 12 dB
     - transient
     - quasi-static (qstatic, 18 dB)
   * - THD at 0.6 Vpp (dBc)
     - -42.73
     - -42.66
   * - THD at 1.2 Vpp (dBc)
     - -44.57
     - -44.56

The quasi-static bench reads the offset within 1 mV and the gates within 1 mV of the long
transient, and the leak's THD at 100 Hz within 0.1 dB. The leak's THD does not depend on
the code, since Cf is one unit at every code; the transient's THD at 1 kHz adds the OTA's own
distortion to the leak's. Each offset still moved by about 0.1 mV in the last 10 ms; with a
time constant near 65 ms, that puts it within about 0.7 mV of its final value.

Reset
-----

The reset holds phase A while the supply detector, the bias detector or the vcm detector is
low, or while rst is high, and for a further delay set by timer 1; phase B follows for the delay
of timer 2. During both phases the gain decode drops every bank enable, so all bank sections sit
on vcm and the charge stored at release holds no sample of the input.

The supply detector compares a fraction of vdd from an rhigh divider (0.52 of vdd, 0.5 uA at
1.2 V) with the gate of a 0.5/10 um NMOS that carries the 0.4 uA pull-up from the bias mirror.
That density, about 10 uA per square, is the device's zero-TC point. In a throw-away DC sweep of
a 1/10 um sg13_lv_nmos at 1 uA, vgs was:

.. list-table::
   :header-rows: 1

   * - process
     - -40 C
     - 27 C
     - 85 C
   * - ss
     - 0.482 V
     -
     - 0.484 V
   * - tt
     - 0.442 V
     - 0.442 V
     - 0.443 V
   * - ff
     - 0.403 V
     -
     - 0.403 V

The trip therefore follows the process corner and hardly the temperature. Once vdd is good, a
PMOS shorts the top piece of R1, which lowers the falling trip.

Every node that the detectors and timers drive with less than a microampere carries a cap_cmim
(0.1 pF on each detector node, on the divider tap and on the mirror gate pd), the timer
comparators have no positive feedback and drive 0.2 pF, and the logic is long-channel gates
(L 1 um) with 25 fF on each output in place of standard cells. The design failures (Reset) say
why.

The trip bench (bench/trip.sp, bias and reset alone, schematic) ramps vdd from 0 to the corner's
supply in 1 ms, holds it and ramps it down to 0.4 V in 1 ms, and reads the supply where the
detector output crosses half the supply; ``signoff sim signoff/tahr_gain.toml trip --corner
CORNER``. The own row supply_trip holds the rising trip to at most 0.95 V.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - rising trip (V)
     - 0.840
     - 0.932
     - 0.917
     - 0.755
   * - falling trip (V)
     - 0.823
     - 0.910
     - 0.899
     - 0.744
   * - hysteresis (mV)
     - 16.6
     - 21.7
     - 18.0
     - 11.3
   * - phase A after the trip (us)
     - 10.2
     - 14.3
     - 13.4
     - 6.8
   * - phase B (us)
     - 5.2
     - 7.3
     - 6.7
     - 3.6
   * - ibias pin with vdd at 13 mV (V)
     - 0.387
     - 0.442
     - 0.416
     - 0.334

The trip follows the NMOS threshold, so fast_hot trips 0.18 V under slow_cold. The phases are
timed at the supply where the detector trips; their comparators, plain inverters, switch lower
than the Schmitt triggers of the first cut, so phases A and B are shorter than the 20 and 10 us
of the first cut. The pin current always has the reference diode, which needs no supply: the
ibias pin sits at 0.33 to 0.44 V while vdd is still at 13 mV.

Reset edge population
---------------------

``make robust`` runs scripts/robust.py: the robust bench (bench/robust.sp, one perturbed
power-up chosen by its parameter ``case``) at every corner, and the mc18 bench with 100
mismatch samples at slow_cold and at slow_hot, two ngspice runs at a time, through ``signoff sim``
into build/robust. A run stopped when its ngspice log holds an error or "timestep too small"; a
robust run passes when the reset released after the last perturbation and both outputs ended
within 30 mV of vcm, an mc18 sample when its reset was open at 95 us. The script prints each run
as it ends and a table at the end, and exits with 1 on any stop or failure.

Result on the schematic, on the commit that adds the 0.2 pF comparator followers (stopped /
finished; every finished run passed its checks). The mc18 samples at slow_hot ran as a second
call of the script, ``--corners tt --cases 1 --mc-corners slow_hot``:

.. list-table::
   :header-rows: 1

   * - case
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - 1: 10 us supply ramp
     - 0 / 1
     - 0 / 1
     - 0 / 1
     - 0 / 1
   * - 2: 1 ms supply ramp
     - 0 / 1
     - 0 / 1
     - 0 / 1
     - 0 / 1
   * - 3: ibias 100 us after vdd
     - 0 / 1
     - 0 / 1
     - 0 / 1
     - 0 / 1
   * - 4: vcm 100 us after vdd
     - 0 / 1
     - 0 / 1
     - 0 / 1
     - 0 / 1
   * - 5: supply dip to 58 % for 150 us
     - 0 / 1
     - 0 / 1
     - 0 / 1
     - 0 / 1
   * - 6: inputs at 4x full scale through the ramp
     - 0 / 1
     - 0 / 1
     - 0 / 1
     - 0 / 1
   * - mc18, 100 samples
     -
     - 0 / 100
     - 0 / 100
     -

Release after the last perturbation and the larger output offset from vcm at the end, from the
same runs:

.. list-table::
   :header-rows: 1

   * - case
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - 1: 10 us supply ramp
     - 26.6 us, 0.57 mV
     - 32.0 us, 5.39 mV
     - 31.0 us, 6.64 mV
     - 22.7 us, 3.74 mV
   * - 2: 1 ms supply ramp
     - 714.7 us, 0.70 mV
     - 884.2 us, 5.34 mV
     - 868.4 us, 6.62 mV
     - 582.1 us, 3.19 mV
   * - 3: ibias late (arrives at 111 us)
     - 130.9 us, 0.57 mV
     - 134.6 us, 5.39 mV
     - 133.7 us, 6.63 mV
     - 128.3 us, 3.74 mV
   * - 4: vcm late (arrives at 111 us)
     - 131.1 us, 0.58 mV
     - 135.1 us, 5.39 mV
     - 134.4 us, 6.64 mV
     - 128.5 us, 3.74 mV
   * - 5: dip (vdd back at 310 us)
     - 326.1 us, 0.57 mV
     - 331.8 us, 5.39 mV
     - 330.8 us, 6.63 mV
     - no rerun, 3.73 mV
   * - 6: 4x overload until 100 us
     - 26.6 us, 1.03 mV
     - 32.0 us, 5.48 mV
     - 31.0 us, 7.30 mV
     - 22.7 us, 11.27 mV

At fast_hot the dip, to 0.766 V, stays above the falling trip of 0.744 V, so the reset stays
open through it. This is the detector's designed behaviour, not a missed figure: the reset
runs again only when vdd falls below the falling trip, and a dip that stays above it leaves
the gate charge alone: in case 5 the larger output offset from vcm at the end is 3.73 mV. The
trip follows the NMOS threshold, so it sits lowest at fast_hot.

The previous commit, without those capacitors, gave the same 24 robust runs
and 100 of 100 mc18 samples at slow_hot, but 2 of 100 mc18 samples at slow_cold stopped
(samples 78 and 97). The smallest deck that showed a stop is one mc18 sample at slow_cold
(about 20 s); no stop is left in the population above. The same commit's startup, startlate and
overload runs at slow_cold and slow_hot all finished: startup (the earlier bench, without the signal from the first instant) settles in 0 us at both, startlate
in 1.6 and 0.9 us, overload recovers in 3.1 and 3.7 us.
Those figures are from the schematic of every block, before the core was drawn.

On the extracted core
~~~~~~~~~~~~~~~~~~~~~

The same population, run with ``python3 scripts/robust.py -j 6`` (the script that ``make robust`` runs) once the drawn ota and qfg_leak cells were
extracted and mc18 had its 50 ns step limit, gave 0 stops in 224 runs: every robust case at
every corner released with both outputs within 11.5 mV of vcm (the 4x overload at fast_hot
ended farthest), and 100 of 100 mc18 samples finished with the reset open at slow_cold and at
slow_hot. It took 20.7 minutes on six ngspice processes. With mc18's earlier 100 ns limit, 2 of
the first 26 slow_cold samples had stopped (Design failures, Reset). On the redrawn leak cell,
3 of 100 slow_cold samples stopped again at 50 ns, and mc18 now runs at 20 ns; make robust was
not run again on the redrawn cell.

Noise of the poly resistors
---------------------------

The kit's rhigh and rppd resistors make thermal noise in .noise. In a throw-away deck at tt, a
lone 2.1 Mohm rhigh gave 195 nV/rtHz and a 3.9 kohm rppd 8.1 nV/rtHz, which match 4kTR.

OTA gain-bandwidth
------------------

The loop crossover is set by the input pair's gm over the Miller capacitor, with the feedback
factor near 0.1 at every code. At slow_hot the input pair runs in moderate inversion at 10 uA a
side, and its gm at fixed current falls as UT rises, so bw18 gave 1.07 MHz there with Cc of
2 pF. The second pole lay far above the crossover (loop0 phase margin 90.5 deg at slow_hot), so
Cc was cut to 1.35 pF and no current or device was changed. Power, noise, the gate area and the
open-loop gain therefore stay where they were.

The figures below are from the schematic with estimated wire loads, each from
``signoff sim signoff/tahr_gain.toml BENCH --corner CORNER`` (gain with ``--at code=N``).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - bw18, bandwidth at 18 dB (MHz)
     - 2.08
     - 2.00
     - 1.54
     - 2.14
   * - loop0, phase margin (deg)
     - 86.4
     - 92.5
     - 88.8
     - 83.9
   * - loopcm, phase margin (deg)
     - 69.9
     - 74.9
     - 72.4
     - 64.0
   * - loopreset, phase margin (deg)
     - 82.0
     - 90.6
     - 86.4
     - 77.8
   * - gain, worst error over codes 0 to 3 (dB)
     - -0.050
     - -0.051
     - -0.067
     - -0.065
   * - noise18, input noise (uVrms)
     - 30.4
     - 26.3
     - 36.8
     - 36.0
   * - qfgdc, gate drop (mV)
     - 23.1
     - 9.6
     - 22.1
     - 1.3

With Cc of 1.35 pF, thd12 at slow_cold gives -75.2 dBc and power at tt 150.6 uW. Cc of 1.2 pF
would give 1.72 MHz at slow_hot, with the common-mode phase margin at fast_hot down to 61.8 deg.

OTA layout
----------

``layout/ota.py`` draws the cell ota from the kit's PCells (SG13_dev nmos, pmos, rppd, cmim,
ptap1 and ntap1), placed one at a time, and wires them by hand on Metal1 to Metal5 and
TopMetal1. You build it with ``make build/gds/ota.gds``. Every finger count is that of
``spice/ota.sp``; a device is only split into units that the LVS merges back.

.. list-table::
   :header-rows: 1

   * - group
     - devices
     - arrangement, left to right
   * - input pair
     - XM1, XM2: two units of 2 fingers each (3/1 um a finger)
     - dummy, XM1, XM2, XM2, XM1, dummy (common centroid; dummies tied to vss)
   * - output sinks, tail, pb sink
     - XM7, XM8: two units of 2 fingers each (6/4 um); XM0; XM9
     - XM9, XM7, XM8, XM8, XM7, XM0
   * - first-stage loads
     - XM3A, XM3B, XM4A, XM4B, XM10: one finger a unit (4/2 um)
     - XM10, 3A, 4A, 3B, 4B, 4B, 3B, 4A, 3A, XM10
   * - second stage
     - XM5, XM6: four units of 4 fingers each (10/1 um)
     - XM5, XM6, XM6, XM5, XM5, XM6, XM6, XM5
   * - compensation
     - XRZ1 and XCC1 left, XRZ2 and XCC2 right
     - mirrored about the cell's vertical axis

The two NMOS groups sit in one ptap1 ring with a tie row between them, and the two PMOS groups
in one n-well with an ntap1 ring and a tie row between them. Each Miller capacitor has its top
plate (TopMetal1) on the resistor and its bottom plate (Metal5) on the output, so the bottom
plate's capacitance to the substrate loads the output and not the first stage. Ports are
labelled on Metal1 (gp, gn, cmc, nb, vdd, vss) and Metal3 (outp, outn). The cell is
5725 um2.

Extracted capacitance (wiring only; device junctions and gates are in the models):

.. list-table::
   :header-rows: 1

   * - net
     - total (fF)
     - largest parts (fF)
   * - gp, gn
     - 4.7, 3.8
     - vss 3.1 and 2.3, ts 0.7 and 0.5
   * - x1, x2 (first-stage outputs)
     - 53.2, 50.9
     - vdd 30.1 and 30.9, own output 6.6 and 7.3, each other 4.7
   * - outp, outn
     - 39.6, 37.6
     - vss 14.4 and 14.5, vdd 8.7 and 7.8, each other 2.8

The gp strip runs under both outer pair units, so gp carries 0.9 fF more than gn, which is
under 0.01 % of the 10 pF gate node. Magic gives each resistor body a net of its own, with
2.7 fF to vss, that is not joined to the resistor's ends.

With the layout key in ``signoff/tahr_gain.toml`` every row simulates this extraction in
place of the OTA's schematic, and the other blocks stay schematic.

.. list-table::
   :header-rows: 1

   * - figure, extracted OTA
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - bw18, bandwidth at 18 dB (MHz)
     - 2.08
     - 2.00
     - 1.54
     - 2.14
   * - loop0, phase margin (deg)
     - 86.3
     - 92.4
     - 88.7
     - 83.8
   * - loopcm, phase margin (deg)
     - 69.8
     - 74.8
     - 72.3
     - 63.9
   * - loopreset, phase margin (deg)
     - 81.9
     - 90.5
     - 86.3
     - 77.7
   * - gain, worst error over codes 0 to 3 (dB)
     - -0.050
     - -0.051
     - -0.067
     - -0.065
   * - noise18, input noise (uVrms)
     - 30.4
     - 26.3
     - 36.8
     - 36.0
   * - qfgdc, gate drop (mV)
     - 22.9
     - 9.5
     - 22.2
     - 3.3
   * - otagbw, open-loop unity-gain frequency, 4.1 pF a side (MHz)
     - 15.8
     - 19.5
     - 12.5
     - 14.0

thd12 at slow_cold gives -76.1 dBc and power at tt 150.6 uW with the extracted OTA. The
otagbw figures come from ``signoff sim signoff/core.toml otagbw --corner CORNER``. That bench
holds the output common mode with the CMFB block, whose loop does not act on the
differential signal. The OTA alone has 45 to 61 deg of phase margin at its own unity-gain
frequency, against 84 deg or more in the amplifier's loop (feedback factor near 0.1). At
fast_hot the net gate current in qfgdc rose from 0.45 pA (schematic) to 1.15 pA (extracted
OTA) at the same operating point. ngspice's ``show`` on the input devices gives 4.84 pA of gate
tunnelling a side for the schematic's one four-finger device and 5.54 pA for the four single
fingers that Magic extracts, most of it in the gate-to-drain part (0.75 pA against 1.58 pA).
The gate drop stays at 3.3 mV.

Layout rule figures
-------------------

``make rules`` measures two of the kit's rules on each drawn cell's GDS with KLayout's region
operations (measure/layout_rules.py), beside the kit's DRC, which remains the check. LU.b is
the farthest point of N+ active outside a well from a contacted substrate tie, sampled on a
0.05 um grid. The wide-line figure is the smallest space from a line wider than the rule's
width to any shape beside it over a parallel run above the rule's run.

.. list-table::
   :header-rows: 1

   * - figure
     - rule
     - ota
     - qfg_leak
   * - LU.b, farthest N+ from a substrate tie (um)
     - at most 20
     - 4.10
     - 4.34
   * - Metal1, space beside lines wider than 0.3 um, run above 1 um (um)
     - at least 0.22
     - 0.73
     - 0.71
   * - Metal2, space beside lines wider than 0.39 um, run above 1 um (um)
     - at least 0.24
     - 0.50
     - 0.66
   * - Metal3, space beside lines wider than 0.39 um, run above 1 um (um)
     - at least 0.24
     - 0.60
     - no shapes
   * - Metal4 and Metal5, the same
     - at least 0.24
     - no neighbour within 0.96 um
     - no such line

Neither cell has a line wider than 10 um beside another shape, nor any TopMetal2. The figures
are from ``make rules`` on the GDS that ``make layout`` wrote on the commit that adds the
tests below (qfg_leak as redrawn for the gate node).

tests/test_layout_rules.py draws known-answer cases for each of the eleven wide-space rules the
script checks (M1.e, M1.f, M2.e to M5.e, M2.f to M5.f, TM2.bR): a line one 5 nm grid step
wider than the rule's width beside a run one step longer than its run, at the rule's space
(met) and one step under it (missed), and a line exactly at the width or a run exactly at the
run, which the rule does not count. The latch-up cases put N+ exactly at 20 um and one step
beyond, and a p+ tie inside a well, which is no substrate tie. The tests take their rule
values from a table of their own, checked against the kit's rule deck. Each edit below was
made on a copy of measure/layout_rules.py while the tests were written, and failed the tests
named:

.. list-table::
   :header-rows: 1

   * - edit of measure/layout_rules.py
     - failing tests
   * - width threshold doubled
     - 22: met and missed cases of all eleven rules
   * - run threshold doubled
     - 22: met and missed cases of all eleven rules
   * - substrate ties counted inside wells
     - 2: the in-well tie cases
   * - TopMetal2 space halved
     - 1: TM2.bR missed case
   * - 0.6 um space halved
     - 5: M1.f to M5.f missed cases
   * - Metal3 space halved
     - 2: M3.e and M3.f missed cases

The script counts a line as wide from 3 nm over the rule's width; the kit's deck counts it
from 1 nm over. No line on the 5 nm grid falls between the two.

Corner crossings
----------------

``make crossings`` runs each block's shortest bench once at the crossings that the ranges
allow, outside CI, through scripts/crossings.toml, which adds these corners to the sign-off
configuration. The figures below are from that run on the commit that adds this section, with
the ota and qfg_leak cells extracted and the other blocks on the schematic. Every row named
was met where it was measured.

.. list-table::
   :header-rows: 1

   * - bench (row)
     - ss, 1.32 V, -40 C, wcs
     - ff, 1.08 V, 85 C, bcs
     - sf, 1.2 V, 27 C
     - fs, 1.2 V, 27 C
     - tt, wcs
     - tt, bcs
   * - gain, code 0 and 3 (dB)
     - -0.041, -0.038
     - -0.073, -0.073
     - -0.053, -0.053
     - -0.055, -0.055
     - -0.053, -0.053
     - -0.056, -0.056
   * - bw18 (MHz)
     - 2.18
     - 2.08
     - 2.06
     - 2.12
     - 1.88
     - 2.35
   * - loop0 phase margin (deg)
     - 88.3
     - 84.7
     - 86.5
     - 86.1
     - 87.4
     - 85.0
   * - loopcm phase margin (deg)
     - 74.4
     - 64.2
     - 69.9
     - 69.6
     - 72.7
     - 65.8
   * - hp corner (Hz)
     - no operating point, see below
     - 22.3
     - 23.2
     - 19.2
     - 18.7
     - 22.8
   * - qfgdc gate drop (mV), leak current (pA)
     - no operating point, see below
     - 37.4, 8.39
     - 6.95, 7.78
     - 32.4, 6.39
     - 16.7, 6.87
     - 16.7, 6.87
   * - power (uW)
     - 175
     - 133
     - 152
     - 150
     - 151
     - 151
   * - trip, rising supply trip (V)
     - 0.932
     - 0.755
     - 0.883
     - 0.798
     - 0.840
     - 0.840
   * - startup (us after the ramp)
     - 24.0
     - 12.0
     - 18.9
     - 16.0
     - 19.0
     - 15.0

At ss, 1.32 V, -40 C the small-signal benches find no DC operating point: gmin and source
stepping fail, qfgdc's transient operating point stops, and hp's leaves the nanoampere leak
bias unsettled (vbl at 0.43 V, where a 3 ms transient from power-up at the same crossing
settles it at 0.255 V), so the leak looks open and the corner lies below the sweep's 0.1 Hz.
The circuit itself works there: startup settles in 24 us with a gain error of -0.038 dB, and
vboset (``signoff sim scripts/crossings.toml vboset --corner ss_1v32_cold``) gives vbl and vbo
settled at release within 1.1 mV. The case stays listed in signoff/pending until the
small-signal fixture reaches that operating point.

Gain decode
-----------

rtl/gain_decode.sv holds the same function as the hand-written kit-cell netlist
spice/gain_decode.sp, which every transistor row simulates. The logic bench (``make
logic``) types out the SPICE netlist as Verilog of the kit's cell models at run time
(scripts/spice2v.py) and checks the RTL and that netlist in Icarus. ``make logic`` exits
non-zero when any check fails; the sign-off bench prints the count of failed checks and
exits 0 once the bench has run, so that its row fails on the count. The kit's Verilog models have no supply pins, so spice2v checks the rails
itself: every cell's VDD must be on the subcircuit's vdd and its VSS on vss (``--power``
and ``--ground``), and a netlist with a cell's supplies swapped, or vss on a VDD pin, is
refused before the bench runs. The flow (``make flow``) takes the RTL through the stock
OpenROAD flow for ihp-sg13g2 and times and checks its final routed design. The figures
below are from ``make logic`` and ``make flow`` on commit fb4227e; the CI run of commit
06438fd printed the same slack, hold and violation figures.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - logic bench: checks, failures
     - 62, 0
   * - routed netlist on the same bench: failures
     - 0
   * - cells in the routed netlist (fill and taps aside)
     - 12: 5 of logic, 7 port buffers
   * - die, core (um)
     - 100 x 100, 60 x 60
   * - worst setup slack, slow Liberty (1.08 V, 125 C), 5 % derate (ns)
     - 2.7735 (g1 to en3)
   * - worst setup slack, fast Liberty (1.32 V, -40 C), 5 % derate (ns)
     - 3.4939 (g1 to en3)
   * - worst hold slack, slow and fast Liberty (ns)
     - 16.4547 and 16.1880 (rsf to en0)
   * - pins over their slew or capacitance limit, both corners
     - 0, 0
   * - violations: router DRC, antenna nets, kit KLayout DRC without density, kit antenna deck
     - 0, 0, 0, 0
   * - flow run time on 2 cores, DRC included (s)
     - 59 to 72 over twelve runs

The constraint is a virtual 50 MHz clock with 8 ns of input and of output delay, so the
decode has 4 ns; each corner is timed alone, with that corner's Liberty only and the
RC extraction of the routed design (the platform's one set of RCX rules). The same 8 ns
budgets hold for the hold check, so its slack is the 16 ns of the two budgets plus the
path. Yosys maps the RTL to its own cells (NOR-based, with port buffers), not to the cells
of the SPICE netlist; the logic bench ties both to the RTL. The stock flow does not stop
on router violations left after its last iteration (seen with the router cut to one
iteration), so the violation count reads the router's report and checks it against the
route step's metrics.

flow/run.sh prints these lines for the sign-off tool:

.. list-table::
   :header-rows: 1

   * - line
     - read from
   * - slack_slow_ns, slack_fast_ns
     - report_checks -path_delay max of flow/slack.tcl at each corner
   * - hold_slack_slow_ns, hold_slack_fast_ns
     - report_checks -path_delay min at each corner
   * - slew_violations, cap_violations
     - report_check_types -max_slew -max_capacitance -violators, both corners added
   * - violations
     - flow/violations.py: router report and metrics, kit DRC, kit antenna deck

Each figure is read from its report and checked against the timer's own figure; a report
without the line or section, or a disagreement, stops the script. The routed block's LVS
is not run, and the script says so: the stock ``make lvs`` has no deck for ihp-sg13g2 (it
writes "LVS not supported on this platform"), and the kit's LVS deck (run_lvs.py) on
6_final.gds against the flow's CDL reports netlists that do not match, not yet looked into.

The output loads in flow/constraint.sdc are the enable loads of both capacitor banks
(``make enload``, bench/enload.sp): each en pin falls and rises in turn, and its load is
the charge of the larger edge over vdd. Each pin drives one sg13g2_inv_1 and the gates of
its section's input NMOS and vcm PMOS in each bank. spice/tahr_gain.sp holds no wire
estimate on these nets, so the loads carry none.

.. list-table::
   :header-rows: 1

   * - pin
     - switch gates a bank (NMOS, PMOS, um)
     - tt (fF)
     - largest, fast_hot (fF)
     - set_load (pF)
   * - en0
     - 2/0.5, 4/0.5
     - 35.7
     - 40.3
     - 0.041
   * - en1
     - 2/0.5, 4/0.5
     - 35.8
     - 40.4
     - 0.041
   * - en2
     - 4/0.5, 8/0.5
     - 64.3
     - 73.0
     - 0.073
   * - en3
     - 8/0.5, 16/0.5
     - 121.8
     - 138.0
     - 0.138

flow/config.mk departs from the platform's settings only in DIE_AREA and CORE_AREA
(Design failures, Gain decode). Each other departure it held was tried by a run of
flow/run.sh with that one setting left out (``FLOW_CONFIG``, ``FLOW_WORK``), with these
enable loads, and removed. Every run below had no router, DRC or antenna violation and no
pin over its slew or capacitance limit.

.. list-table::
   :header-rows: 1

   * - setting left out
     - setup slack, slow and fast (ns)
     - hold slack, slow and fast (ns)
     - note
   * - none (the settings before this change)
     - 2.7815, 3.4977
     - 16.4555, 16.1882
     -
   * - MAKE_TRACKS (own tracks at 0.48 by 0.42 um)
     - 2.7745, 3.4951
     - 16.4571, 16.1884
     - stock tracks
   * - FASTROUTE_TCL (layer adjustment 0.3)
     - 2.7815, 3.4977
     - 16.4555, 16.1882
     - stock 0.05
   * - FILL_CELLS (no decap)
     - 2.7815, 3.4977
     - 16.4555, 16.1882
     - 247 decap_8 and 12 decap_4 placed; no M1.b
   * - CORNERS (slow fast)
     - 2.7815, 3.4977
     - 16.4555, 16.1882
     - repair at typical
   * - HOLD_SLACK_MARGIN (0.05 ns)
     - 2.7815, 3.4977
     - 16.4555, 16.1882
     -
   * - PLACE_DENSITY (0.3)
     - 2.7840, 3.4977
     - 16.4564, 16.1882
     - stock 0.65
   * - USE_FILL (1)
     - 2.7815, 3.4977
     - 16.4555, 16.1882
     - no metal fill in the block
   * - OR_SEED (1)
     - 2.7815, 3.4977
     - 16.4555, 16.1882
     -
   * - SYNTH_HDL_FRONTEND (slang)
     - 2.7815, 3.4977
     - 16.4555, 16.1882
     - Yosys's own reader
   * - all of these together
     - 2.7735, 3.4939
     - 16.4547, 16.1880
     - flow/config.mk as it is

Behavioural model
-----------------

model/tahr_gain.va is a Verilog-A model of the whole amplifier with the IP's ports. You compile
it with OpenVAF (``openvaf model/tahr_gain.va -o tahr_gain.osdi``), load it with ``pre_osdi``
in the deck's .control section, and instantiate it through model/instance.sp, which wraps the
device in a subcircuit named tahr_gain, so that a fixture written for the transistors takes it
unchanged. It uses continuous-time constructs only. The gain code is read from g1 and g0 as
smooth levels (a tanh of 20 mV about vdd/2), so a code change during a transient moves the
bottom plates through their switches as the bank does. rst has no effect and ibias is a
50 kohm load to vss. The model has no reset, no noise and no supply current.

Per side, with the n side the mirror image, the model solves::

   bank section k of u_k units (1, 1, 2, 4), enable e_k (1, g1 or g0, g1, g1 and g0):
     i(in -> b_k)  = e_k u_k / ron (v_in - v_bk)
     i(vcm -> b_k) = (1 - e_k) u_k / ron (v_vcm - v_bk)
     i(b_k -> gp)  = u_k cu d(v_bk - v_gp)/dt
   feedback:         i(gp -> outn) = cu d(v_gp - v_outn)/dt + i_stack
   leak stack:       t = tanh((v_gp - v_outn) / (2 vtrans))
                     i_stack = t / (1 / (isat_gate (e^w + e^r)) + 1 / (isat_out (1 + e^(2u))))
                     w = (v_gp - v_vcm) / vslope_gate,  r = (v_outn - v_vcm) / vtrans,
                     u = (v_gp - v_outn) / (2 vtrans): saturates at isat_gate e^w toward the
                     output and at isat_out toward the gate, each times
                     1 + slope (|v_gp - v_outn| - vsat), vsat = 0.3 V
   gate:             i(gp -> vss)  = cp d(v_gp)/dt + ig + gig (v_gcm - v_vcm) + gdm (v_gp - v_gn) / 2
   OTA, differential:
     vd      = v_gp - v_gn + vos
     dx/dt   = sr tanh(vd / vslew) - (2 pi gbw / a0) x - 10 (2 pi gbw) (x - clamp(x, +/- xmax)),
               vslew = sr / (2 pi gbw), xmax just past the widest differential output
     dy/dt   = 2 pi fp2 (x - y)
     v_outp  = clamp(v_vcm + vocm + acm (v_gcm - v_vcm) + y/2), v_outn likewise with -y/2,
               through 1 ohm
     clamp   = a softplus limit between vss + headroom_low and vdd - headroom_high,
               rounded over 20 mV

The model bench (``signoff sim signoff/tahr_gain.toml model --corner CORNER``, command
model/bench.py) takes every parameter from block runs of the same corner, with the ota and
qfg_leak cells from their extracted layout and the other blocks as schematics. Each run is
its own ngspice deck under model/, and the fits are in measure/modelfit.py.

.. list-table::
   :header-rows: 1

   * - parameter
     - unit
     - block run (deck)
     - how
   * - a0, gbw, fp2
     - V/V, Hz, Hz
     - OTA open loop with CMFB and bias, 4.1 pF a side (ota.sp)
     - two-pole fit of the complex gain from 100 Hz to twice the unity-gain frequency
   * - headroom_high, headroom_low
     - V
     - the same, DC sweep of the input
     - output levels where the differential gain is a tenth of its peak
   * - sr
     - V/s
     - OTA in inverting unity gain, 1.2 V differential step (slew.sp)
     - mean slope from 20 to 80 % of the output step
   * - isat_gate, vslope_gate, isat_out, vtrans, slope_gate, slope_out
     - A, V, A, V, 1/V, 1/V
     - three leak cells on their replica bias, gate sides at vcm and 50 mV either side,
       output side swept (leak.sp)
     - saturation currents toward the output and toward the gate at 0.3 V across the stack,
       the gate-side current's slope with the gate level, each saturation current's rise
       per volt from the stack's current at 0.15 V across it, and the transition voltage
       that gives the measured conductance at 1 Hz
   * - ig, gig, gdm, vocm, acm
     - A, S, S, V, V/V
     - gates held at vcm and 50 mV below, vos apart (gate.sp), and the OTA run
     - the gate's own current and its slopes with the gates' common mode and difference;
       the output common mode and its slope with the gates' common mode
   * - cu, ron
     - F, ohm
     - one side's bank and leak cell at the code, gate node driven (network.sp)
     - feedback unit's transfer capacitance; input branch resistance times its units
   * - cp
     - F
     - network.sp, ota.sp and the top netlist
     - the gate node's capacitance other than bank and feedback unit, the OTA's gate
       capacitance at 1 MHz, and the estimated 20 fF gate wire load
   * - vos
     - V
     - transistors at the closed-loop operating point in reset phase B (offset.sp)
     - outp - outn at DC, where each gate is tied to its output; the small-signal fixture's
       held gates read the open-loop output instead

The bench then runs the transistors (transistors.sp, the gain and bw18 fixture through
bench/acfix.sp) and the model (closed_loop.sp, the same drive and load through
bench/acdrive.sp) on the same frequency points, and prints err_db, the largest magnitude
difference from 100 Hz to 1 MHz. It honours ``--at code=N`` (default code 3). The figures below
are from ``signoff sim signoff/tahr_gain.toml model --corner CORNER`` on the tree of commit 95028c9,
the four corners at once, each on one core.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - a0_db, open-loop gain (dB)
     - 64.48
     - 64.11
     - 61.76
     - 64.36
   * - gbw_mhz, gain-bandwidth (MHz)
     - 19.55
     - 21.19
     - 14.72
     - 18.99
   * - p2_mhz, second pole (MHz)
     - 20.97
     - 36.34
     - 19.57
     - 14.74
   * - slew_v_per_us, differential (V/us)
     - 12.17
     - 11.67
     - 11.17
     - 12.73
   * - gleak_ns, leak conductance at 1 Hz (nS)
     - 0.130
     - 0.179
     - 0.088
     - 0.128
   * - isat_gate_pa (pA)
     - 6.77
     - 7.24
     - 5.41
     - 8.00
   * - vslope_gate_mv (mV)
     - 26.2
     - 20.5
     - 31.2
     - 31.7
   * - isat_out_pa (pA)
     - 6.91
     - 7.43
     - 5.67
     - 8.27
   * - vtrans_mv (mV)
     - 26.2
     - 20.3
     - 31.4
     - 31.3
   * - slope_gate_pct_per_v (%/V)
     - -2.9
     - -0.3
     - -5.2
     - +1.3
   * - slope_out_pct_per_v (%/V)
     - +3.8
     - +8.2
     - +10.4
     - +9.1
   * - leak_fit_pct, stack I-V fit error (%)
     - 1.7
     - 4.1
     - 0.8
     - 1.3
   * - ig_pa, gate current at vcm (pA)
     - +2.22
     - +1.01
     - -1.62
     - -0.02
   * - cu_pf, unit capacitor (pF)
     - 1.002
     - 1.102
     - 1.103
     - 0.903
   * - cp_ff, gate parasitic (fF)
     - 112.3
     - 116.1
     - 113.3
     - 110.5
   * - ron_kohm, switch of one unit (kohm)
     - 2.38
     - 6.91
     - 5.33
     - 1.72
   * - vout_high_v, vout_low_v, swing limits (V)
     - 1.086, 0.115
     - 1.010, 0.200
     - 0.989, 0.224
     - 1.077, 0.117
   * - offset_mv, without mismatch (mV)
     - 0.0000
     - 0.0000
     - 0.0000
     - 0.0000
   * - err_db, model against transistors (dB)
     - 0.0016
     - 0.0147
     - 0.0070
     - 0.0093
   * - qs_thd_err_db, THD under a sustained sine (dB)
     - 0.068
     - 0.121
     - 0.031
     - 0.073
   * - qs_shift_err_mv, gate shift (mV)
     - 0.139
     - 0.098
     - 0.451
     - 0.067
   * - qs_offset_err_mv, offset under signal, 1 mV planted (mV)
     - 0.023
     - 0.097
     - 0.108
     - 0.110
   * - recover_err_us, overload recovery (us)
     - 0.197
     - 0.167
     - 0.213
     - 0.192

Each command took about 150 s, most of it in the two quasi-static runs of the transistors.

On commit 12ccca3, before the leak became a saturating I-V, the largest differences lay at
1 MHz, except at slow_hot (45 kHz, where the model's gain at mid-band was 0.005 dB high), and
``make bode`` gave 0.0055 to 0.0059 dB at tt at codes 0 to 3; neither was run again. Above
10 MHz the transistors' response falls more slowly than the model's, which has two poles only.

Offset under signal, model against transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Row model_offset_signal holds the model's output offset under a sustained sine within 0.1 mV
of the transistors', as built and with 1 mV planted at the OTA input of both. As built the
two agree within 0.001 mV at every corner. With the plant, the transistors give 7 to 9 mV at
1.2 Vpp; the model runs 1 to 2 % under them from 0.3 to 1.05 Vpp at slow_cold, slow_hot and
fast_hot, and the row is missed there. It stays in signoff/pending with the best figure of
three attempts, each a model bench run at the four corners:

.. list-table::
   :header-rows: 1
   :widths: 6 54 40

   * - attempt
     - model of the stack
     - qs_offset_err_mv, worst
   * - 1
     - each saturation current flat from 0.3 V across the stack (CI run of commit f7befba)
     - 0.157 at fast_hot (0.121 at slow_hot, 0.069 at slow_cold, 0.045 at tt); the model
       rose to 2 % over the transistors at 1.2 Vpp, where their saturated currents still
       rise with the swing
   * - 2 (kept)
     - each saturation current rising linearly with |g - o|, its slope fitted at 0.15 V
       across the stack (the table above)
     - 0.110 at fast_hot, 0.108 at slow_hot, 0.097 at slow_cold, 0.023 at tt
   * - 3
     - the slopes fitted from 0.3 to 0.45 V across the stack, past the transition
     - 0.394 at slow_hot; at fast_hot the gate-side current rises 7.8 times per volt past
       0.3 V, and the fit refused it

The remaining difference is a shortfall of 1 to 2 % in the model's offset gain at every
amplitude, already 0.7 % without signal. The gate shift, the THD and the offset as built
meet their rows at every corner. Take the model's offset under signal as within 2 % of the
transistors'.

Model records
~~~~~~~~~~~~~

Three make targets record the model at tt. Each first runs the model bench at tt and takes its
parameters from that run's model.lib.

.. list-table::
   :header-rows: 1

   * - target
     - picture
     - record
   * - ``make step``
     - doc/model_step.png
     - model only: a 1 V differential output step (-0.5 to +0.5 V) at each code
   * - ``make sweep``
     - doc/model_sweep.png
     - model only: gain error and THD of a 10 kHz sine from 10 mVpp to 2.4 Vpp output at each
       code, sampled at 1 MS/s over two periods
   * - ``make bode``
     - doc/closed_loop.png
     - closed-loop magnitude at each code, transistors (ota and qfg_leak extracted) and model,
       from ``signoff sim ... model --corner tt --at code=0,1,2,3``

The amplitude sweep is a record too long for CI and runs on the model alone. In the model the
gain error stays at -0.047 dB up to 1.8 Vpp and THD at the simulator's floor near -104 dBc; the
output clips from about 1.9 Vpp, with THD of -39 dBc at 2.0 Vpp. The model has no distortion of
the leak or the output stage below its swing limit, so use thd12 and thd1k on the transistors
for THD at 1.2 Vpp. The pictures in the repository come from the three targets run on commit
12ccca3; run again in the clean clone of commit d7ec763 after its CI run, they gave the same
files byte for byte.

Planted compensation fault
--------------------------

``tests/faults/miller_cap_quarter.patch`` draws both Miller capacitors 15 x 15 um instead of
30 x 30 um, in ``spice/ota.sp`` and ``layout/ota.py`` alike, so the faulted layout still
matches its schematic (LVS and DRC of signoff/core.toml pass on a patched copy). Halving both
sides of the plate quarters Cc, to 0.34 pF at typical capacitance. Its [[fault]] entry fails
the row phase_margin_cm (loopcm, at least 45 deg), which fails at every corner.

The figures below are from the extracted OTA, each from ``signoff sim CONFIG BENCH --corner
CORNER`` on a clean copy of commit 960b567 and on a patched copy of it. The equivalent second pole is worked out from
otagbw's two printed figures as f_u / tan(-phase(f_u) - 90 deg), which holds while the first
pole lies far below f_u; it is no bench figure.

.. list-table::
   :header-rows: 1

   * - figure, clean / fault
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - loopcm, phase margin (deg), the row
     - 69.7 / 26.4
     - 74.8 / 30.4
     - 72.3 / 31.8
     - 63.9 / 22.6
   * - loop0, phase margin (deg)
     - 86.3 / 61.5
     - 92.4 / 75.1
     - 88.7 / 69.6
     - 83.8 / 57.0
   * - loopreset, phase margin (deg)
     - 81.9 / 59.9
     - 90.5 / 74.3
     - 86.3 / 68.7
     - 77.7 / 54.9
   * - otagbw, gbw_mhz
     - 15.8 / 23.0
     - 19.5 / 27.3
     - 12.5 / 19.3
     - 14.0 / 20.4
   * - otagbw, pm_deg
     - 52.4 / 15.9
     - 60.6 / 18.5
     - 57.1 / 18.8
     - 45.4 / 14.0
   * - equivalent second pole (MHz)
     - 20.5 / 6.6
     - 34.7 / 9.1
     - 19.3 / 6.6
     - 14.2 / 5.1

The unity-gain frequency of the OTA alone rises by only 1.4 to 1.55 times, because it now lies
above the second pole; the magnitude times f at 100 kHz, on the dominant pole's slope, rises about three
times (18.8 to 56.2 MHz at fast_hot, from a throw-away copy of otagbw that also prints the magnitude at
100 kHz, not kept in the repository). Cc halved alone (15 x 30 um) was not kept as the fault:
loopcm gave 45.9 deg at fast_hot, 0.9 deg over its limit, and loop0 73.2 deg.

The fault moves the figures of the model bench, which fits the OTA's open loop itself. From
``signoff sim signoff/tahr_gain.toml model --corner tt`` on the merged tree and on a patched copy
of it (``make layout`` run on each), clean / fault: gbw_mhz 19.55 / 63.64, p2_mhz 20.97 / 8.59,
slew_v_per_us 12.17 / 27.16 and cp_ff 128.95 / 137.93, with a0_db unchanged at 64.48. The model
follows the faulted transistors too (err_db 0.0059 / 0.0095 dB), so the fault is caught by the
common-mode loop's row, not by the agreement row.
