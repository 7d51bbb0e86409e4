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
