tahr-gain datasheet
===================

tahr-gain is a fully differential programmable-gain amplifier for the ADC input of a 1.2 V
microcontroller on IHP SG13G2. You select 0, 6, 12 or 18 dB on two static pins. The gain is
the ratio of cap_cmim input and feedback capacitors, so it holds within 0.3 dB at every code,
corner and supply from 1.08 to 1.32 V. The OTA's input gates are quasi-floating: each gate
takes its signal through the capacitors and reaches its output through a stack of
sub-threshold PMOS leak devices. The amplifier therefore runs in continuous time with no gate
charge to trim. Without a sustained signal the DC gain from input offset to output is one.
Under a sustained signal the leak stacks' saturation currents set the output's DC, and the
output offset grows: see Offset and distortion under a sustained signal. A built-in reset sets the gate
charge at power-up, after a supply dip and whenever you assert rst.

Block diagram
-------------

The cells marked [drawn] are laid out by a KLayout script and simulated in every figure below
from their extracted layout (capacitance only). The other blocks are schematics with
estimated wire loads, and the capacitor bank keeps its estimated plate parasitics.

::

               +------------------- Cf, 1 unit ---------------------+
               +--- qfg_leak [drawn]: leak stack || weak switch -----+
               |                                                    |
    inp --1k--[capbank: 1, 1, 2, 4 units, TGs to inp or vcm]--gp--+ ota [drawn]  +-- outn
    inn --1k--[capbank: 1, 1, 2, 4 units, TGs to inn or vcm]--gn--+ + cmfb       +-- outp
               |                                                    |
               +--- qfg_leak [drawn]: leak stack || weak switch -----+
               +------------------- Cf, 1 unit ---------------------+

    g1 g0 ------------------> gain_decode --> bank enables en1 en2 en3 (all low in reset)
    vdd vcm ibias rst ------> reset: supply, bias and vcm detectors, phases A and B
    ibias ------------------> bias --> OTA, CMFB; leak_bias --> leak stacks

The feedback capacitor from gp goes to outn and the one from gn to outp, so
outp - outn = (Cin / Cf) (inp - inn), with Cin of 1, 2, 4 or 8 units and Cf of one unit
(1 pF). Idle bank sections sit on vcm with their top plates on the gate, so the feedback
factor (about 0.1) is the same at every code.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 22 52

   * - pin
     - direction
     - level
     - use
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     - one supply for the analog blocks and the decode
   * - inp, inn
     - input
     - vcm +/- 0.3 V, with their common mode at vcm
     - signal, from a source of about 1 kohm per side
   * - outp, outn
     - output
     - vcm +/- 0.3 V
     - 1.2 Vpp differential at full scale, into 2 pF per side and the ADC's sampling stage
   * - vcm
     - input
     - 0.6 V
     - common-mode reference for the outputs, the idle bank sections and the reset
   * - ibias
     - input
     - 10 uA into the pin
     - reference current for every bias
   * - g1, g0
     - input
     - CMOS
     - gain code, static; see Gain settings
   * - rst
     - input
     - CMOS, active high
     - restarts the reset; assert it for at least 5 us after a gain change or an ADC
       over-range

Gain settings
-------------

.. list-table::
   :header-rows: 1

   * - g1 g0
     - input capacitance (units)
     - nominal gain
     - enables high
   * - 0 0
     - 1
     - 0 dB
     - none
   * - 0 1
     - 2
     - 6.02 dB
     - en1
   * - 1 0
     - 4
     - 12.04 dB
     - en1, en2
   * - 1 1
     - 8
     - 18.06 dB
     - en1, en2, en3

While the reset runs (phases A and B), the decode holds every enable low, whatever g1 and g0
are, so the whole bank sits on vcm and the reset stores no signal on the gates.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - range
   * - supply vdd
     - 1.08 to 1.32 V
   * - temperature
     - -40 to 85 C
   * - vcm
     - 0.6 V
   * - input common mode
     - vcm (0.6 V)
   * - ibias
     - 10 uA
   * - source resistance
     - 1 kohm per side
   * - load
     - 2 pF per side, plus the ADC: 1 pF sampled through 1 kohm at 1 MS/s with a 250 ns
       track phase
   * - input signal
     - at most 1.2 Vpp differential at the output, from 100 Hz to 1 MHz

Reset and start-up
------------------

The reset runs by itself at power-up and after a supply dip, and you can start it at any time
with rst. It holds the gates at vcm while the supply is below its detector level (0.75 to 0.93
V on a 1 ms ramp over the corners, trip in the CI run of commit a8b88e0), the bias or vcm is
absent, its delay runs or rst is high (phase A). It then ties each gate to its own output
through a weak switch for about 10 us (phase B), so the OTA settles at its quasi-floating-gate
operating point, and it releases. A full-scale sine on the inputs from the first instant does
not disturb it. Assert rst after you change the gain code or after an over-range input, because
either leaves a charge on the gates that the picoampere leaks remove only slowly: after 0.3 V a
side at 18 dB for 50 us, the outputs sit 117 to 193 mV apart, and the leak restores them at
about 15 mV/ms, over 15 to 25 ms (an analysis of the design review, not a run of this
repository). The reset also stores on the gates any difference between the inputs' common mode
and vcm, and the leaks remove it only slowly, so keep the inputs' common mode at vcm. A common
mode near either end of the pins' range fails at slow_cold: near the lower end the amplifier
stays dead after the reset, and near the upper end THD at 12 dB and full scale misses -60 dBc
(runs of a review of the whole circuit, not benches of this repository).

Performance
-----------

Every figure below is from the whole CI run (``.ci/run``, which runs ``make check``) in a clean
clone of commit a8b88e0, which ended in SIGNOFF OPEN: every row of the specification is met,
and two of the project's own rows are not (marked unmet below). That run simulated the ota and qfg_leak
cells from their extracted layout and every other block as a schematic, which is the source
named "extracted core" in the table. The model row compares the model with those transistors,
and the gain-decode rows come from Icarus and from the flow's routed layout. Worst is the worst
value over the corners that the row names: tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs
passives), slow_hot (ss, 1.08 V, 85 C, wcs passives) and fast_hot (ff, 1.32 V, 85 C, bcs
passives).

.. list-table::
   :header-rows: 1
   :widths: 34 14 12 12 14 14

   * - figure
     - limit
     - worst
     - corner
     - source
     - run
   * - gain error at 1 kHz, every code
     - +/- 0.3 dB
     - -0.065 dB
     - slow_hot, code 3
     - extracted core
     - gain
   * - -3 dB bandwidth at 18 dB
     - at least 1 MHz
     - 1.54 MHz
     - slow_hot
     - extracted core
     - bw18
   * - phase margin at 0 dB
     - at least 55 deg
     - 83.8 deg
     - fast_hot
     - extracted core
     - loop0
   * - common-mode phase margin
     - at least 45 deg
     - 63.9 deg
     - fast_hot
     - extracted core
     - loopcm
   * - THD at 12 dB, 1.2 Vpp, 10 kHz
     - at most -60 dBc (stretch -70)
     - -75.4 dBc
     - slow_cold
     - extracted core
     - thd12
   * - mismatch yield at 18 dB, offset within 30 mV and gain within 0.3 dB
     - at least 97 of 100
     - 100 of 100
     - slow_cold
     - extracted core
     - mc18
   * - high-pass corner
     - at most 100 Hz
     - 22.4 Hz
     - fast_hot
     - extracted core
     - hp
   * - supply power, vdd and ibias
     - at most 400 uW
     - 151 uW
     - tt
     - extracted core
     - power
   * - input noise, 100 Hz to 1 MHz, 18 dB (an estimate, see Noise)
     - at most 40 uVrms (stretch)
     - 36.7 uVrms
     - slow_hot
     - extracted core
     - noise18
   * - whole-circuit gain error, codes switched with rst
     - at most 0.3 dB
     - 0.046 dB
     - tt
     - extracted core
     - func
   * - gain error of a 10 kHz sine at 18 dB through the ADC
     - +/- 0.3 dB
     - -0.060 dB
     - slow_hot
     - extracted core
     - tran18
   * - start-up under a full-scale sine after a 10 us ramp
     - at most 200 us
     - 23.0 us
     - slow_cold
     - extracted core
     - startup
   * - model against transistors, 18 dB, 100 Hz to 1 MHz
     - at most 0.5 dB
     - 0.015 dB
     - slow_cold
     - model and extracted core
     - model
   * - gain-decode logic bench failures
     - 0
     - 0 of 62 checks
     - (Icarus)
     - RTL and kit-cell netlist
     - logic
   * - decode setup slack, slow and fast Liberty, 5 % derate, 50 MHz, measured enable
       loads (CI run of commit 06438fd)
     - at least 0 ns
     - 2.77 ns
     - slow
     - routed layout
     - flow
   * - decode routing, antenna and DRC violations
     - 0
     - 0
     -
     - routed layout
     - flow

The project adds rows of its own for the cases that the design review found. Each is judged
at the four corners from the same run unless the corner column names one.

.. list-table::
   :header-rows: 1
   :widths: 34 14 12 12 14 14

   * - figure
     - limit
     - worst
     - corner
     - source
     - run
   * - leak current over a 0.3 to 0.9 V output swing
     - at most 50 pA
     - 8.28 pA
     - fast_hot
     - extracted core
     - qfgdc
   * - phase margin in reset phase B
     - at least 45 deg
     - 77.7 deg
     - fast_hot
     - extracted core
     - loopreset
   * - start-up with vcm 100 us late
     - at most 200 us
     - 1.43 us
     - slow_cold
     - extracted core
     - startlate
   * - recovery from overload after rst
     - at most 100 us
     - 3.72 us
     - slow_hot
     - extracted core
     - overload
   * - leak bias at reset release against 3 ms later
     - at most 10 mV
     - 2.33 mV
     - fast_hot
     - extracted core
     - vboset
   * - THD at 12 dB, 1.2 Vpp, 1 kHz, leak settled
     - at most -60 dBc
     - -64.9 dBc
     - fast_hot
     - extracted core
     - thd1k
   * - supply detector rising trip, 1 ms ramp
     - at most 0.95 V
     - 0.932 V
     - slow_cold
     - extracted core
     - trip

Own rows on the gate node under a sustained signal, from the same run (quasi-static over the
leak stacks' DC I-V; see Offset and distortion under a sustained signal):

.. list-table::
   :header-rows: 1
   :widths: 34 14 12 12 14 14

   * - figure
     - limit
     - worst
     - corner
     - source
     - run
   * - gate below or above its output where the gate currents balance
     - at most 50 mV
     - 25.4 mV
     - tt
     - extracted core
     - qfgdc
   * - gate DC shift under a 1.2 Vpp, 1 kHz sine at 18 dB
     - at most 50 mV
     - 5.90 mV
     - slow_cold
     - extracted core, quasi-static
     - qstatic
   * - output offset under that sine, 100 samples, within 30 mV
     - at least 97 of 100
     - 47 of 100 (unmet)
     - slow_cold
     - extracted core, quasi-static
     - qsmc
   * - THD at 1 kHz, worst of 0.3 to 1.2 Vpp, leak settled
     - at most -60 dBc
     - -62.7 dBc
     - fast_hot
     - extracted core, quasi-static
     - qstatic
   * - THD at 100 Hz, worst of 0.3 to 1.2 Vpp, leak settled (stretch)
     - at most -60 dBc
     - -42.7 dBc (unmet, stretch)
     - fast_hot
     - extracted core, quasi-static
     - qstatic

The drawn cells are judged alone in the same CI run (``signoff run signoff/core.toml``).

.. list-table::
   :header-rows: 1

   * - cell
     - area
     - kit DRC
     - LVS
     - own row, worst
   * - ota
     - 5725 um2
     - clean
     - match
     - open-loop unity-gain frequency with 4.1 pF a side, 12.5 MHz at slow_hot (at least
       10.2 MHz)
   * - qfg_leak, one a side
     - 770 um2
     - clean
     - match
     - largest stack current over a 0.3 to 0.9 V swing, 8.28 pA at fast_hot (at most 50 pA)

Offset and distortion under a sustained signal
----------------------------------------------

Each QFG gate reaches its output through a leak stack whose current saturates near 7 pA once
the output swings more than a few UT from the gate. Under a sustained signal the stack's
period-average current must equal the gate's own current, so the leak sets the gates' DC, the
output's DC and the distortion below 1 kHz. The settling time constant is about
pi A Cf / (2 I_sat), 60 to 70 ms at full scale. The figures below are from the qstatic bench
(quasi-static, extracted core) on the commit that adds this section, at 18 dB; the leak's
THD is the same at every code, because Cf is one unit at every code.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - gate DC shift, 1.2 Vpp at 1 kHz (mV)
     - +3.3
     - -5.9
     - -5.0
     - +3.2
   * - THD at 1 kHz, 1.2 Vpp (dBc)
     - -69.5
     - -67.3
     - -67.4
     - -64.6
   * - THD at 1 kHz, worst of 0.3 to 1.2 Vpp (dBc)
     - -66.5
     - -62.4
     - -65.3
     - -62.7
   * - THD at 100 Hz, worst of 0.3 to 1.2 Vpp (dBc)
     - -46.5
     - -42.4
     - -45.3
     - -42.7

THD from the leak rises as 1/f below 1 kHz: at 100 Hz it is about 20 dB worse than at 1 kHz.
If your signal band reaches below a few hundred hertz at full scale, the leak, not the OTA,
sets the distortion there.

The output offset under a sustained full-scale signal is the input offset times 6 to 11 (the
analysis in the Design notes), plus the mismatch of the two stacks' saturation currents.
Without signal the offset reaches the output unmultiplied.

.. list-table::
   :header-rows: 1

   * - slow_cold, 100 mismatch samples, 18 dB
     - without signal
     - 1.2 Vpp at 1 kHz, leak settled
   * - output offset, sigma
     - 1.34 mV
     - 49.0 mV
   * - samples within 30 mV
     - 99 of 99
     - 47 of 100 (limit at least 97)
   * - leak's THD at 1 kHz, worst of 0.3 to 1.2 Vpp
     -
     - above -60 dBc in 13 of 99, worst -58.4 dBc

The figures are from qsmc (quasi-static, extracted core) on the commit that adds them; sample 65
gave no figure, because an operating point fails in each of the bench's two tries, and is
counted outside the 30 mV. The row is
unmet and stays open. If your ADC reads a DC level, or your signal stays at full scale for more
than about 100 ms, take the output offset under signal as up to about 110 mV (the worst
sample), or remove it in the digital domain from a reading with the signal present.

Noise
-----

The input-referred noise from 100 Hz to 1 MHz at 18 dB is 30.5 uVrms at tt, 26.6 uVrms at
slow_cold, 36.7 uVrms at slow_hot and 34.9 uVrms at fast_hot (noise18 in the CI run of commit
a8b88e0, extracted core: a .noise analysis around the operating point with the source resistors
noiseless). ngspice has no periodic noise analysis, and its devices make no noise in a
transient, so the figure is an estimate that leaves out the sampling: the charge injection of
the reset switches, the kT/C of the ADC's sampling capacitor and the noise folded by its
1 MS/s sampling are not in it.

Typical curves
--------------

Each picture is made by the make target beside it. The pictures in doc/ come from those
targets run in the clean clone of commit a8b88e0 after its CI run.

.. list-table::
   :header-rows: 1
   :widths: 30 16 54

   * - picture
     - target
     - source
   * - closed-loop magnitude at each code (doc/closed_loop.png)
     - ``make bode``
     - model bench at tt with ``--at code=0,1,2,3``: extracted core (solid) and the model with
       the parameters of the same run (dashed)
   * - THD against output amplitude at 12 dB (doc/thd_amplitude.png)
     - ``make thdsweep``
     - bench thdamp at slow_cold, 0.15 to 1.8 Vpp: extracted core
   * - gain error and THD against amplitude at each code (doc/model_sweep.png)
     - ``make sweep``
     - model only, with the parameters of a model bench run at tt
   * - step response at each code (doc/model_step.png)
     - ``make step``
     - model only, with the parameters of a model bench run at tt
   * - start-up under a full-scale sine (doc/startup.png)
     - ``make startup``
     - bench startup at slow_cold: extracted core
   * - THD with the leak settled, against frequency and amplitude (doc/thd_frequency.png)
     - ``make thdfreq``
     - model bench and thd12 at tt: the model with the parameters of the same run, the
       transistors' quasi-static figures (qstatic) and thd12 at 10 kHz, extracted core
   * - layout of ota and qfg_leak (doc/layout_ota.png, doc/layout_qfg_leak.png)
     - ``make plots``
     - the drawn cells from layout/ota.py and layout/qfg_leak.py

.. image:: closed_loop.png

.. image:: thd_amplitude.png

On the transistors (thdamp at slow_cold from ``make thdsweep`` in the clean clone of commit
a8b88e0, extracted core), THD at 12 dB is -82.0 dBc at 0.3 Vpp, -81.9 dBc at 0.6 Vpp and
-75.4 dBc at full scale, and rises to -67.6 dBc at 1.5 Vpp and -45.2 dBc at 1.8 Vpp, where
each output swings 0.45 V about vcm on a 1.08 V supply. At 0.15 Vpp it reads -71.2 dBc,
because the harmonics there no longer fall with the signal. The cause of that floor was not
investigated.

.. image:: model_sweep.png

The sweep runs at 10 kHz, where the model's leak adds little distortion, and the model has no
output-stage distortion inside its swing. Use the transistor figures for THD at full scale,
and the next picture for THD below 10 kHz.

.. image:: thd_frequency.png

With the leak settled, its distortion falls about 20 dB a decade: at tt and 1.2 Vpp, the
model gives -49.5 dBc at 100 Hz and -69.5 dBc at 1 kHz, within 0.2 dB of the transistors'
quasi-static figures at every amplitude from 0.3 to 1.2 Vpp (``make thdfreq`` in the clean
clone of commit a8b88e0). At 10 kHz the transistors' thd12 (-78.8 dBc) is set by the OTA, not
the leak. The worst corner for the leak is fast_hot (Offset and distortion under a sustained
signal).

.. image:: model_step.png

.. image:: startup.png

In the startup run at slow_cold (extracted core, ``make startup`` in the clean clone of commit
a8b88e0) the reset releases 32 us after the supply starts, and both outputs settle to their
final waveform 23 us after the end of the 10 us ramp.

.. image:: layout_ota.png

.. image:: layout_qfg_leak.png

Behavioural model
-----------------

model/tahr_gain.va is a Verilog-A model of the whole amplifier with the IP's pins. You compile
it with OpenVAF (``openvaf model/tahr_gain.va -o tahr_gain.osdi``), load it with ``pre_osdi``
in your deck's .control section, and include model/instance.sp, which puts the model in a
subcircuit named tahr_gain, so a testbench written for the transistors takes it unchanged. It
holds the bank per code with its switches, the feedback unit with the leak stack's saturating
I-V across it, the gate parasitic and the gate's own DC current, a two-pole OTA whose
tanh-limited input stage sets the slew rate and whose state is bounded past the widest output,
an input offset, the output common mode and a soft output swing limit. It reads g1 and g0 as smooth levels. rst has no effect,
ibias is a 50 kohm load, and the model has no reset, no noise and no supply current.

.. list-table::
   :header-rows: 1

   * - parameter
     - unit
     - meaning
     - taken from
   * - cu
     - F
     - unit capacitor, bank and feedback
     - one side's bank and leak cell at the code
   * - cp
     - F
     - gate parasitic to ground
     - the same run, the OTA's gate capacitance and the gate wire estimate
   * - ron
     - ohm
     - switch of a one-unit section
     - the bank run
   * - isat_gate, vslope_gate
     - A, V
     - gate-side saturation current with the gate at vcm, and the gate rise per e-fold of it
     - leak cells on their replica bias, gate at vcm and 50 mV either side (model/leak.sp)
   * - isat_out, vtrans
     - A, V
     - output-side saturation current, and the stack's transition voltage; with isat_gate
       they set the high-pass corner
     - the same run
   * - slope_gate, slope_out, vsat
     - 1/V, 1/V, V
     - each saturation current's rise per volt of |g - o| from vsat (0.3 V), where
       isat_gate and isat_out are taken; they set the offset gain at full scale
     - the same run, at 0.15 V across the stack
   * - ig, gig, gdm
     - A, S, S
     - gate's own DC current at vcm, its rise with both gates and with one gate against the
       other
     - the gates held at vcm and 50 mV below it, vos apart (model/gate.sp), and the OTA's own
       input run
   * - a0, gbw, fp2
     - V/V, Hz, Hz
     - OTA open-loop gain, gain-bandwidth, second pole
     - two-pole fit of the OTA's open loop with 4.1 pF a side
   * - sr
     - V/s
     - differential slew rate
     - OTA in unity gain, 1.2 V step
   * - vos
     - V
     - input offset
     - closed-loop operating point of the transistors in reset phase B
   * - vocm, acm
     - V, V/V
     - output common mode with the gates at vcm, and its rise with the gates' common mode
     - the gate run
   * - headroom_high, headroom_low
     - V
     - output swing limits from the rails
     - OTA DC sweep

The model bench (row model_agreement, run model) takes every parameter from block runs at the
same corner, runs the transistors and the model in the gain bench's fixture, and prints the
largest magnitude difference at 18 dB from 100 Hz to 1 MHz. In the CI run of commit a8b88e0 it
gave 0.0016 dB at tt, 0.0147 dB at slow_cold, 0.0070 dB at slow_hot and 0.0093 dB at fast_hot.
The Design notes (Behavioural model) give every parameter at each corner.

The same bench runs the transistors (bench/qstatic.sp) and the model (model/qstatic.sp) in the
quasi-static fixture and compares them under a sustained sine from 0.3 to 1.2 Vpp: THD at
100 Hz and 1 kHz within 1 dB (row model_thd_leak), the gates' DC shift within 1 mV
(model_gate_shift), and the output offset within 0.1 mV, as built and with 1 mV planted at the
OTA input of both (model_offset_signal). That last row is missed: with the plant, the model's
offset under signal runs up to 2 % under the transistors', 0.110 mV at fast_hot (Design notes,
Offset under signal, model against transistors). Row model_overload compares the recovery
after a 50 us overload within 1 us. ngspice only warns about a parameter that a model card does not
have; the bench fails on that warning, so a misspelt parameter stops it.

Gain decode
-----------

rtl/gain_decode.sv is the decode in SystemVerilog. The circuit simulates the hand-written
kit-cell netlist spice/gain_decode.sp of the same function, and the logic bench (``make
logic``) checks the RTL and that netlist against each other on every input and against the
expected enables, with a reset test that fails on any unknown output. ``make flow`` takes the
RTL through the stock OpenROAD flow for ihp-sg13g2 and prints its slack at the slow and fast
corners and its violations.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - use
   * - g1, g0
     - input
     - gain code
   * - rsf
     - input
     - from the reset, high during phases A and B
   * - en0
     - output
     - run enable, the inverse of rsf
   * - en1
     - output
     - section 2 (1 unit) on the input: code not 00, out of reset
   * - en2
     - output
     - section 3 (2 units) on the input: g1, out of reset
   * - en3
     - output
     - section 4 (4 units) on the input: code 11, out of reset

Open items
----------

Every binding row of the specification above is met; one own row is not. The items below
stand open in signoff/pending, and CI prints them. A supply dip that stays above the
detector's falling trip (0.766 V against 0.744 V at fast_hot) does not rerun the reset; that
is the detector's designed behaviour (Design notes, Reset edge population).

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - item
     - state
   * - corner crossing ss, 1.32 V, -40 C
     - The small-signal benches qfgdc and hp find no DC operating point there, because the
       nanoampere leak bias does not converge. The circuit works at that crossing in a
       transient: startup settles in 24 us and the leak biases settle within 1.1 mV (Design
       notes, Corner crossings).
   * - output offset under a sustained signal
     - Under a full-scale 1 kHz sine at 18 dB, 47 of 100 mismatch samples keep the output
       offset within 30 mV at slow_cold once the leak has settled, against at least 97 of
       100. The stacks' saturation currents mismatch by 20 % (sigma); larger leak devices met
       the row in the 18 samples run but left the leak biases unsettled at the reset's
       release (Design notes, QFG gate node under a sustained signal).
