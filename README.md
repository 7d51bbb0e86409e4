# tahr-gain

tahr-gain is a fully differential programmable-gain amplifier for the ADC input of a 1.2 V
microcontroller on IHP SG13G2. It sets a gain of 0, 6, 12 or 18 dB by capacitor ratio alone, on
a supply from 1.08 to 1.32 V and from -40 to 85 C. The OTA's input gates are quasi-floating: each
gate takes its signal through cap_cmim input and feedback capacitors and reaches its output
through a stack of sub-threshold PMOS leak devices, so the amplifier runs in continuous time with
a DC gain of one and no gate charge to trim.

```
            +------------------- Cf, 1 unit ---------------------+
            +--- leak stack (replica-biased) || weak reset switch -+
            |                                                    |
 inp --1k--[bank 1,1,2,4 units, TGs to inp or vcm]--gp--+  OTA   +-- outn -- 2 pF + ADC
 inn --1k--[bank 1,1,2,4 units, TGs to inn or vcm]--gn--+ +CMFB  +-- outp -- 2 pF + ADC
            |                                                    |
            +--- leak stack (replica-biased) || weak reset switch -+
            +------------------- Cf, 1 unit ---------------------+

 g1 g0 rst --> gain decode --> bank enables     ibias --> bias --> OTA, CMFB, leak replica
 vdd vcm ibias rst --> reset (supply, bias and vcm detectors, two-phase sequence)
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

Every figure below is from the schematic with estimated wire loads, from the whole sign-off run
`signoff run signoff/tahr_gain.toml` on commit 696550a (the CI run of 2026-12-25). Worst is the
worst value over the corners that the row names: tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C)
and fast_hot (ff, 1.32 V, 85 C).

| row | limit | worst | where | status |
|---|---|---|---|---|
| gain error at 1 kHz, every code | +/- 0.3 dB | -0.065 dB | fast_hot, code 3 | met |
| -3 dB bandwidth at 18 dB | at least 1 MHz | 1.41 MHz | slow_cold | met |
| phase margin at 0 dB | at least 55 deg | 87.1 deg | fast_hot | met |
| THD at 12 dB, 1.2 Vpp, 10 kHz | at most -60 dBc (stretch -70) | -75.2 dBc | slow_cold | met, stretch met |
| mismatch yield at 18 dB, 100 samples | at least 0.97 | 88 of 88 finished samples pass | slow_cold | pending: 12 runs stop in ngspice |
| high-pass corner | at most 100 Hz | 60.9 Hz | fast_hot | met |
| supply power | at most 400 uW | 151 uW | tt | met |
| input noise, 100 Hz to 1 MHz, 18 dB | at most 40 uVrms (stretch) | 36.1 uVrms | fast_hot | met |
| whole-circuit gain error, codes switched with rst | at most 0.3 dB | 0.041 dB | tt | met |
| gain error of a 10 kHz sine at 18 dB through the ADC | +/- 0.3 dB | -0.048 dB | slow_cold | met |
| common-mode phase margin | at least 45 deg | 69.4 deg | fast_hot | met |
| start-up settling after a 10 us ramp | at most 200 us | 0 us at tt and fast_hot | tt, fast_hot | pending: slow_cold run stops in ngspice |
| model agreement at 18 dB | at most 0.5 dB | | | pending: model not built |
| gain-decode logic bench and flow | no failure, no negative slack, no violation | | | pending: not built |
| gate below its output (own row) | at most 50 mV | 23.1 mV | tt | met |
| leak current over a 0.3 to 0.9 V swing (own row) | at most 50 pA | 22.7 pA | fast_hot | met |
| phase margin in reset phase B (own row) | at least 45 deg | 78.4 deg | fast_hot | met |
| start-up with vcm 100 us late (own row) | at most 200 us | 1.6 us | slow_cold | met |
| recovery from overload after rst (own row) | at most 100 us | 3.0 us | slow_cold | met |

The reset releases 37 us after the supply ramp starts at tt and 33 us at fast_hot. Every row still stands
on the schematic: the drawn core and its extracted runs are not built yet, and `signoff/pending`
lists them with the other open items.

## Running it

You need ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT` (ihp-sg13g2), Python 3 with numpy,
pytest and matplotlib, and `signoff`, the project's sign-off tool, on the path. The measurement
scripts need numpy alone; scipy is not used. Only a run that
ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in
`signoff/pending`.

The main job runs the whole circuit at typical through all four gain codes, with rst pulsed at
each change. It prints the gain error at each code and writes `build/func_tt.png`:

    make func

The tests build and check everything, run the measurement-script tests and then the whole
sign-off run:

    make check

`.ci/run` installs what the tests need on a fresh machine and runs `make check`.

## Layout of the repository

| folder | content |
|---|---|
| spice/ | one hand-written subcircuit per block, and the top level `tahr_gain.sp` with estimated wire loads |
| bench/ | ngspice testbenches, one per figure, and the fixtures they share |
| measure/ | Python measurement scripts for gain, bandwidth, THD, offset, corner frequency, phase margin and settling |
| tests/ | pytest cases for the measurement scripts, their generated case files, and the planted fault |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design notes, the design review table and the design failures met so far |
