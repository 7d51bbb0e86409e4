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

RESULTS_TABLE

## Running it

You need ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT` (ihp-sg13g2), Python 3 with numpy,
pytest and matplotlib, and `signoff`, the project's sign-off tool, on the path. Only a run that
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
