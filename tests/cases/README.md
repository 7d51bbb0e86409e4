# Measurement test cases

The `.dat` files here are wrdata tables (ngspice's layout with `wr_singlescale` and
`wr_vecnames`) that `make_cases.py` writes from signals with known answers. The wrdata reader
takes no comment lines, so the files cannot name their source themselves.

To regenerate them after you change a signal, run this from the project root:

```
python3 tests/cases/make_cases.py
```

`tests/test_measure.py` checks that the committed files match the generator.

| file | signal | used for |
|---|---|---|
| ac_band.dat | 8x gain +0.1 dB, poles at 40 Hz (high-pass) and 2.5 MHz, input 0.5 V at 30 deg | gain, bandwidth, corner, offset |
| ac_inverted.dat | ac_band.dat with the output inverted | gain and offset refuse it |
| ac_narrow.dat | 10 kHz to 1 MHz only | reference outside the sweep |
| ac_flat.dat | flat 8x from 10 Hz to 100 kHz | no -3 dB point |
| loop_two_pole.dat | T of 60 dB, poles at 10 kHz and 20 MHz (65.5 deg) | phase margin |
| loop_three_pole.dat | T of 60 dB, poles at 1 kHz, 1 MHz and 2 MHz (32.7 deg) | phase margin |
| loop_unstable.dat | T of 60 dB, poles at 1 kHz, 100 kHz and 200 kHz (-27.8 deg) | phase past -180 deg |
| loop_sign.dat | loop_two_pole.dat with the sign left in | refused |
| tran_gain.dat | 10 kHz, code 0 at -0.25 dB, then code 1 at +0.1 dB, 3 deg lag | gain windows |
| tran_gain_swap.dat | the same with code 0 at -0.1 dB and code 1 at +0.25 dB | worst code in both orders |
| tran_gain_inverted.dat | inverted output at code 0 | refused |
| tran_thd.dat | 1.2 Vpp at 7/64 MHz, h2 at -60 dBc, h5 at -66 dBc (folds to bin 29) | THD -59.03 dBc |
| tran_thd_coarse.dat | the same, 2 us steps | refused |
| tran_settle.dat | outp +0.3 V, tau 2 us, final +3 mV; outn -0.25 V, tau 3 us, final -5 mV | settle |
| tran_settle_periodic.dat | tran_settle.dat plus a 100 kHz sine of 0.2 V peak and its third harmonic, opposite on outn | settle to a periodic waveform |
| tran_settle_swap.dat | the same with outp and outn swapped | worst side in both orders |
| op_offset.dat | outp 0.6123 V, outn 0.5978 V | offset +14.5 mV |
| op_two_rows.dat | two rows | refused |

## Model bench cases

`model_cases.py` writes the cases of the model bench's fits into `model/` in the same way, and
`tests/test_model.py` checks that they match it:

```
python3 tests/cases/model_cases.py
```

| file | signal | used for |
|---|---|---|
| model/ota_ac.dat | open loop of 1600, gain-bandwidth 20 MHz, second pole 25 MHz; gate of 70 fF | two-pole fit, gate capacitance |
| model/ota_inverted.dat | the same, inverted | refused |
| model/ota_dc.dat | 0.9 V tanh(vid / 0.4 mV) about 0.62 V | swing limits 1.047 V and 0.193 V |
| model/slew_fall.dat, model/slew_rise.dat | 1.2 V step at 12 V/us to 90 %, then exponential | slew rate |
| model/leak_ac.dat | 0.13 nS with 0.5 fF from o to g | leak conductance |
| model/network_ac.dat | code 3, unit 1.003 pF, 38 fF parasitic, 2.4 kohm switch a unit | unit, parasitic, switch |
| model/closed_transistors.dat | 18 dB, high-pass 20 Hz, two poles near 2 MHz | comparison |
| model/closed_model.dat | the same with 0.2 dB more at 400 kHz, -1 dB under 10 Hz, +0.8 dB from 5 MHz | comparison 0.2 dB |
| model/closed_shifted.dat | closed_model.dat on frequencies 1 % higher | refused |
| model/op_offset.dat | outp 0.6012 V, outn 0.5991 V | offset 2.1 mV |
