# tahr-gain

tahr-gain is a fully differential programmable-gain amplifier for the ADC input of a 1.2 V
microcontroller on IHP SG13G2. It sets a gain of 0, 6, 12 or 18 dB by capacitor ratio alone, on
a supply from 1.08 to 1.32 V and from -40 to 85 C. The OTA's input gates are quasi-floating: each
gate takes its signal through cap_cmim input and feedback capacitors and reaches its output
through a stack of sub-threshold PMOS leak devices, so the amplifier runs in continuous time with
no gate charge to trim. Without a sustained signal the DC gain from input offset to output is
one; under a sustained full-scale signal the leak stacks set the outputs' DC, and the offset
grows (see the datasheet, Offset and distortion under a sustained signal).

The [datasheet](doc/datasheet.rst) is the user guide: pins, gain settings, operating conditions,
every result with its run and source, the curves, the behavioural model and the gain decode.

```
            +------------------- Cf, 1 unit ---------------------+
            +--- [qfg_leak] leak stack || weak reset switch -------+
            |                                                    |
 inp --1k--[bank 1,1,2,4 units, TGs to inp or vcm]--gp--+ [ota]  +-- outn -- 2 pF + ADC
 inn --1k--[bank 1,1,2,4 units, TGs to inn or vcm]--gn--+ +cmfb  +-- outp -- 2 pF + ADC
            |                                                    |
            +--- [qfg_leak] leak stack || weak reset switch -------+
            +------------------- Cf, 1 unit ---------------------+

 g1 g0 rst --> gain decode --> bank enables     ibias --> bias --> OTA, CMFB, leak bias
 vdd vcm ibias rst --> reset (supply, bias and vcm detectors, two-phase sequence)

 [ota], [qfg_leak]: drawn cells, simulated from their extracted layout; every other block is
 a schematic with estimated wire loads
```

The feedback capacitor from gp goes to outn and the one from gn to outp, so
outp - outn = (Cin / Cf) (inp - inn). Idle bank sections sit on vcm with their top plates on the
gate, so the feedback factor (about 0.1) is the same at every code. The reset holds the gates at
vcm (phase A), then ties each gate to its output through a weak switch (phase B), then releases.
It runs at power-up, after a supply dip and whenever rst is asserted, and it waits for vdd, the
bias and vcm.

## Ports

| port | direction | level | use |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | one supply for analog and logic |
| inp, inn | input | vcm +/- 0.3 V, with their common mode at vcm | signal, through 1 kohm per side |
| outp, outn | output | vcm +/- 0.3 V | 1.2 Vpp differential at most, into 2 pF per side plus the ADC |
| vcm | input | 0.6 V | common-mode reference |
| ibias | input | 10 uA into the pin | reference current for every bias |
| g1, g0 | input | CMOS | gain code: 00 0 dB, 01 6.02 dB, 10 12.04 dB, 11 18.06 dB |
| rst | input | CMOS, active high | restarts the reset; assert it for at least 5 us after a gain change or an ADC over-range |

## Results

Every figure below is from the whole CI run, `.ci/run` with an empty HOME in a clean clone of
commit 06438fd (2026-12-25). It took 38 min 28 s on 8 cores and ended in SIGNOFF PASS for the
drawn core and SIGNOFF OPEN for the whole circuit: every specification row is met, and the two
own rows that are not stand in `signoff/pending`. The ota and qfg_leak cells are simulated from
their extracted layout (capacitance only); the other blocks are schematics with estimated wire
loads, so signoff labels each transistor row "on the schematic". The model rows compare the
Verilog-A model with those transistors, and the gain-decode rows come from Icarus and from the
routed layout of the stock OpenROAD flow. Worst is the worst value over the corners that the
row names: tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C), slow_hot (ss, 1.08 V, 85 C) and
fast_hot (ff, 1.32 V, 85 C).

| row | limit | worst | where | status |
|---|---|---|---|---|
| gain error at 1 kHz, every code | +/- 0.3 dB | -0.065 dB | slow_hot, code 3 | met |
| -3 dB bandwidth at 18 dB | at least 1 MHz | 1.54 MHz | slow_hot | met |
| phase margin at 0 dB | at least 55 deg | 83.8 deg | fast_hot | met |
| THD at 12 dB, 1.2 Vpp, 10 kHz | at most -60 dBc (stretch -70) | -75.4 dBc | slow_cold | met, stretch met |
| mismatch yield at 18 dB, 100 samples | at least 0.97 | 100 of 100 pass | slow_cold | met |
| high-pass corner | at most 100 Hz | 22.4 Hz | fast_hot | met |
| supply power | at most 400 uW | 151 uW | tt | met |
| input noise, 100 Hz to 1 MHz, 18 dB, from .noise | at most 40 uVrms (stretch) | 36.7 uVrms | slow_hot | met |
| whole-circuit gain error, codes switched with rst | at most 0.3 dB | 0.046 dB | tt | met |
| gain error of a 10 kHz sine at 18 dB through the ADC | +/- 0.3 dB | -0.060 dB | slow_hot | met |
| common-mode phase margin | at least 45 deg | 63.9 deg | fast_hot | met |
| start-up under a full-scale sine after a 10 us ramp, reset counted | at most 200 us | 23.0 us | slow_cold | met |
| model against transistors at 18 dB, 100 Hz to 1 MHz | at most 0.5 dB | 0.015 dB | slow_cold | met |
| gain-decode logic bench failures (Icarus) | 0 | 0 | | met |
| gain-decode setup slack, slow Liberty, 5 % derate, 50 MHz, measured enable loads | at least 0 ns | 2.77 ns | | met |
| gain-decode setup slack, fast Liberty, 5 % derate, 50 MHz, measured enable loads | at least 0 ns | 3.49 ns | | met |
| gain-decode routing, antenna and DRC violations | 0 | 0 | | met |
| gate below its output, every junction on the gate, gmin 1e-15 (own row) | at most 50 mV | 25.4 mV | tt | met |
| leak current over a 0.3 to 0.9 V swing (own row) | at most 50 pA | 8.28 pA | fast_hot | met |
| phase margin in reset phase B (own row) | at least 45 deg | 77.7 deg | fast_hot | met |
| start-up with vcm 100 us late (own row) | at most 200 us | 1.43 us | slow_cold | met |
| recovery from overload after rst (own row) | at most 100 us | 3.72 us | slow_hot | met |
| leak bias at reset release against 3 ms later (own row) | at most 10 mV | 2.33 mV | fast_hot | met |
| THD at 12 dB, 1.2 Vpp, 1 kHz, leak settled (own row) | at most -60 dBc | -64.9 dBc | fast_hot | met |
| gates' DC shift under a full-scale 1 kHz sine at 18 dB, quasi-static (own row) | at most 50 mV | 5.90 mV | slow_cold | met |
| output offset under that sine, 100 samples, quasi-static (own row) | at least 97 within 30 mV | 47 of 100 | slow_cold | missed, pending |
| leak THD at 1 kHz, worst of 0.3 to 1.2 Vpp, quasi-static (own row) | at most -60 dBc | -62.7 dBc | fast_hot | met |
| leak THD at 100 Hz, worst of 0.3 to 1.2 Vpp, quasi-static (own stretch row) | at most -60 dBc | -42.7 dBc | fast_hot | missed (stretch) |
| model against transistors: leak THD at 100 Hz and 1 kHz (own row) | at most 1 dB | 0.12 dB | slow_cold | met |
| model against transistors: gates' DC shift (own row) | at most 1 mV | 0.45 mV | slow_hot | met |
| model against transistors: offset under signal (own row) | at most 0.1 mV | 0.110 mV | fast_hot | missed, pending |
| model against transistors: recovery after overload (own row) | at most 1 us | 0.21 us | slow_hot | met |
| supply detector rising trip, 1 ms ramp (own row) | at most 0.95 V | 0.932 V | slow_cold | met |

In the offset row, sample 65 gives no figure: an operating point fails in each of the
quasi-static bench's two tries (the path's first point in the first, the AC point at the
crossing in the second), so its log holds ngspice's errors and signoff counts it as a run that
gave no value. The row reads "not measured" in its table, and the count of 47 is of the 100
samples.

The drawn cells alone, from `signoff run signoff/core.toml` in the same run: zero DRC errors and
an LVS match for both, the OTA's open-loop unity-gain frequency with 4.1 pF a side at least
12.5 MHz (slow_hot, limit 10.2 MHz), and one leak cell's largest current 8.28 pA (fast_hot,
limit 50 pA). All four planted faults are caught: the shared leak bias (schematic and layout
script, fails qfg_leak_current), the Miller capacitors drawn at a quarter (schematic and layout
script, fails phase_margin_cm and moves the model bench's gbw_mhz and p2_mhz), the gate-side
leak well tied to the output (layout, fails LVS) and section 2 left on during the reset (RTL,
fails logic_bench). `signoff/pending` lists what is still open: the two own rows above, with
their three recorded attempts, and the corner crossing at ss, 1.32 V, -40 C, where the
small-signal benches find no operating point.

## Running it

You need ngspice 45, KLayout with its Python module, OpenVAF, Icarus Verilog, Yosys, the
OpenROAD flow scripts under `$FLOW_HOME`, the IHP SG13G2 PDK under `$PDK_ROOT` (ihp-sg13g2),
Python 3 with pip, and `signoff`, the project's sign-off tool, on the path. The
Python packages (numpy, scipy, matplotlib, pytest and klayout's module) are listed once in `requirements.txt`, and
every make target that needs them installs them first. Only a run that ends in SIGNOFF PASS is
signed off; SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

The main job runs the whole circuit at typical through all four gain codes, with rst pulsed at
each change. It prints the gain error at each code and writes `build/func_tt.png`:

    make func

The tests draw the core, check everything, run the measurement-script tests, measure the layout
rule figures and then run the whole sign-off on both configurations:

    make check

`.ci/run` installs what the tests need on a fresh machine and runs `make check`.

Targets outside CI, whose results the design notes record:

| target | what it runs |
|---|---|
| `make layout` | the KLayout scripts of the drawn cells, into build/gds/ |
| `make plots` | a picture of each drawn cell, into doc/ |
| `make robust` | the reset edge population: perturbed power-ups at the four corners and 100 mismatch samples at slow_cold and slow_hot, counting the runs that stop |
| `make bode` | closed-loop magnitude at each code, transistors and model, into doc/closed_loop.png |
| `make step` | the model's step response at each code, into doc/model_step.png |
| `make sweep` | the model's gain error and THD from 10 mVpp to 2.4 Vpp at each code, into doc/model_sweep.png |
| `make thdsweep` | THD against amplitude at 12 dB on the transistors at slow_cold, into doc/thd_amplitude.png |
| `make startup` | the start-up under signal at slow_cold, into doc/startup.png |
| `make logic` | the gain-decode logic bench in Icarus |
| `make enload` | the load on each bank enable at every corner, for the output loads in flow/constraint.sdc |
| `make flow` | the gain decode through the stock OpenROAD flow, into build/flow |
| `make thdfreq` | THD against frequency and amplitude from the model, the transistors' quasi-static figures of the same run beside, into doc/thd_frequency.png |
| `make steady` | one long transient to steady state under a 1 kHz full-scale sine (slow_cold, mismatch samples 1 and 2) beside the quasi-static figures of the same samples, and the transient THD at 100 Hz at fast_hot |
| `make wells` | the leak cell's wells as the kit's ddnwpsub, from its GDS, into spice/qfg_leak_wells.sp |
| `make crossings` | each block's shortest bench at the corner crossings (ss at 1.32 V and -40 C, ff at 1.08 V and 85 C, sf and fs, tt with wcs and bcs passives) |

## Drawn cells

| cell | script | size | picture |
|---|---|---|---|
| ota | layout/ota.py | 5725 um2 | doc/layout_ota.png |
| qfg_leak | layout/qfg_leak.py | 770 um2, one a side | doc/layout_qfg_leak.png |

![ota](doc/layout_ota.png)

![qfg_leak](doc/layout_qfg_leak.png)

## Layout of the repository

| folder | content |
|---|---|
| spice/ | one hand-written subcircuit per block, the top level `tahr_gain.sp` with estimated wire loads between cells, and `qfg_leak_wells.sp`, generated by `make wells` from the drawn leak cell |
| layout/ | one KLayout script per drawn cell |
| bench/ | ngspice testbenches, one per figure, and the fixtures they share |
| measure/ | Python measurement scripts (numpy and scipy) for gain, bandwidth, THD, offset, corner frequency, phase margin, settling, the quasi-static gate node, the drawn wells and the layout rule figures |
| tests/ | pytest cases for the measurement scripts, their generated case files, and the planted faults |
| scripts/ | plots, the crossings and population runs and their configurations |
| signoff/ | the sign-off configurations (`tahr_gain.toml` for the whole circuit, `core.toml` for the drawn cells), the locked limits and the pending list |
| model/ | the Verilog-A model, its instance wrapper, and the model bench with its decks |
| rtl/ | the gain decode in SystemVerilog |
| tb/ | the Icarus testbench of the gain decode |
| flow/ | the gain decode's flow script, its configuration and its constraints |
| doc/ | the datasheet, design notes, the design review table, the design failures met so far and the pictures |
