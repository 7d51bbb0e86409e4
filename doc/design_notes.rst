Design notes
============

These notes give the figures that set the first-cut sizes. Every figure is from the schematic
with estimated wire loads, simulated by ``signoff sim signoff/tahr_gain.toml BENCH --corner
CORNER`` on the commit that adds this file.

QFG gate operating point
------------------------

The qfgdc bench holds each gate at 0.6 V at DC only and reads the current that the hold must
supply, which is the net DC current of the gate node: input-pair gate tunnelling, less the
junction leakage of the switches and of the gate-side leak well. A spare leak stack on the
amplifier's own replica bias gives the leak's I-V with its gate side at 0.6 V and its output
side swept from 0.3 to 0.9 V.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - net gate current (pA)
     - 2.22
     - 0.66
     - 0.45
   * - leak small-signal resistance (Gohm)
     - 10.4
     - 14.6
     - 2.89
   * - largest leak current, output 0.3 to 0.9 V (pA)
     - 5.10
     - 2.83
     - 22.7
   * - gate below its output, current times resistance (mV)
     - 23.1
     - 9.6
     - 1.3

The plan's 50 mV bound on the gate drop leaves room for a gate area twice the 12 um2 used, so
the input pair was sized for open-loop gain (L 1 um) rather than held to the smallest gate.
The resistance varies five times over the corners, against about 10,000 times for a cut-off
device, because the stack's replica follows a reference current of 5.7 pA at slow_cold, 10 pA
at tt and 15 pA at fast_hot.

Leak stack
----------

The stack has four devices of 0.5/4 um (2 um2 each). The gate-side pair is biased from vbl, one
replica drop below vcm, and sits in a well tied to the gate. The output-side pair is biased from
vbo, which a diode-connected copy and an hv current sink hold one replica drop below the
output; 0.2 pF from the output carries vbo along at signal frequencies. One pair therefore
limits the current at each polarity of the output swing, and the stack current saturates at
the reference level instead of growing with the swing.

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
open through it. The previous commit, without those capacitors, gave the same 24 robust runs
and 100 of 100 mc18 samples at slow_hot, but 2 of 100 mc18 samples at slow_cold stopped
(samples 78 and 97). The smallest deck that showed a stop is one mc18 sample at slow_cold
(about 20 s); no stop is left in the population above. The same commit's startup, startlate and
overload runs at slow_cold and slow_hot all finished: startup settles in 0 us at both, startlate
in 1.6 and 0.9 us, overload recovers in 3.1 and 3.7 us. The extracted core is not built yet, so
the population has not been run on it.

Noise of the poly resistors
---------------------------

The kit's rhigh and rppd resistors make thermal noise in .noise. In a throw-away deck at tt, a
lone 2.1 Mohm rhigh gave 195 nV/rtHz and a 3.9 kohm rppd 8.1 nV/rtHz, which match 4kTR.
