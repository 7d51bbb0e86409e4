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
low, or while rst is high, and for a further delay of about 20 us; phase B follows for about
10 us. During both phases the gain decode drops every bank enable, so all bank sections sit on
vcm and the charge stored at release holds no sample of the input.

Reset checks outside CI
-----------------------

These runs used throw-away decks of the whole circuit without the ADC clock, with the blocks of
this commit, once per corner. They are not in the repository.

.. list-table::
   :header-rows: 1

   * - case
     - tt
     - slow_cold
     - fast_hot
   * - 1 ms supply ramp: reset release, vdd at release
     - 748 us, 0.90 V
     - 812 us, 0.88 V
     - 724 us, 0.96 V
   * - ibias 100 us after vdd: release after ibias
     - 28 us
     - stopped (NaN, see the design failures)
     - 24 us
   * - supply dip to 0.7 V
     - stopped at the power-up release (NaN)
     - stopped at the power-up release (NaN)
     - re-armed, released 24 us after vdd recovered

Counting back the 30 us of phases A and B, the supply detector trips near 0.85 to 0.92 V on a
1 ms ramp, below the intended 0.95 V. The outputs still ended within 5.3 mV of vcm.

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
