# tahr-gain

tahr-gain is a fully differential programmable-gain amplifier for the ADC input of a 1.2 V
microcontroller on IHP SG13G2. It sets a gain of 0, 6, 12 or 18 dB by capacitor ratio alone, on
a supply from 1.08 to 1.32 V and from -40 to 85 C. The OTA's input gates are quasi-floating: each
gate takes its signal through cap_cmim input and feedback capacitors and reaches its output
through a stack of sub-threshold PMOS leak devices, so the amplifier runs in continuous time with
a DC gain of one and no gate charge to trim.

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
| inp, inn | input | vcm +/- 0.3 V | signal, through 1 kohm per side |
| outp, outn | output | vcm +/- 0.3 V | 1.2 Vpp differential at most, into 2 pF per side plus the ADC |
| vcm | input | 0.6 V | common-mode reference |
| ibias | input | 10 uA into the pin | reference current for every bias |
| g1, g0 | input | CMOS | gain code: 00 0 dB, 01 6.02 dB, 10 12.04 dB, 11 18.06 dB |
| rst | input | CMOS, active high | restarts the reset; assert it for at least 5 us after a gain change or an ADC over-range |

## Results

RESULTS_TABLE

## Running it

You need ngspice 45, KLayout with its Python module, the IHP SG13G2 PDK under `$PDK_ROOT`
(ihp-sg13g2), Python 3 with pip, and `signoff`, the project's sign-off tool, on the path. The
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
| `make crossings` | each block's shortest bench at the corner crossings (ss at 1.32 V and -40 C, ff at 1.08 V and 85 C, sf and fs, tt with wcs and bcs passives) |

## Drawn cells

| cell | script | size | picture |
|---|---|---|---|
| ota | layout/ota.py | 5725 um2 | doc/layout_ota.png |
| qfg_leak | layout/qfg_leak.py | 745 um2, one a side | doc/layout_qfg_leak.png |

![ota](doc/layout_ota.png)

![qfg_leak](doc/layout_qfg_leak.png)

## Layout of the repository

| folder | content |
|---|---|
| spice/ | one hand-written subcircuit per block, and the top level `tahr_gain.sp` with estimated wire loads between cells |
| layout/ | one KLayout script per drawn cell |
| bench/ | ngspice testbenches, one per figure, and the fixtures they share |
| measure/ | Python measurement scripts (numpy and scipy) for gain, bandwidth, THD, offset, corner frequency, phase margin, settling and the layout rule figures |
| tests/ | pytest cases for the measurement scripts, their generated case files, and the planted faults |
| scripts/ | plots, the crossings and population runs and their configurations |
| signoff/ | the sign-off configurations (`tahr_gain.toml` for the whole circuit, `core.toml` for the drawn cells), the locked limits and the pending list |
| doc/ | design notes, the design review table, the design failures met so far and the layout pictures |
