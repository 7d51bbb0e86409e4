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

## Cell netlist cases

The `.sp` and cell files below are hand-written inputs of `scripts/spice2v.py`, tested by
`tests/test_spice2v.py`. The cell library is made up (`tc_` cells): pin order in
`cells_mini.spice`, directions in `cells_mini.v`.

| file | netlist | expected |
|---|---|---|
| decode_good.sp | two subcircuits, a continuation line, comments | ports in order with directions, pins in kit order |
| decode_unknown_cell.sp | a cell missing from the library | refused |
| decode_no_model.sp | a cell with SPICE pins and no Verilog model | refused |
| decode_pin_count.sp | an instance one node short | refused |
| decode_two_drivers.sp | two outputs on one net | refused |
| decode_undriven.sp | an internal net read and never driven | refused |
| decode_resistor.sp | a resistor among the cells | refused |
| decode_parameter.sp | a cell given a parameter | refused |
| decode_supply_tie.sp | a signal pin on vdd | refused |
| decode_no_ends.sp | no .ends | refused |
| decode_swapped.sp | VDD and VSS swapped on one cell | refused |
| decode_vss_on_vdd.sp | vss on a cell's VDD pin | refused |
| decode_vdd_on_vss.sp | vdd on a cell's VSS pin | refused |
| decode_inner_rail.sp | a cell's VDD on a net that is not a port | refused |

`decode_good.sp` is also refused with the rails named wrong on the command line (swapped, one
net for both, a rail that is not a port).

## Flow report cases

Inputs of `flow/violations.py`, tested by `tests/test_flow_violations.py`; any `.lyrdb` serves as
either the DRC or the antenna deck's report. `route_drc_one.rpt`
is the router's own report from a run of flow/config.mk stopped after its first iteration
(`DETAILED_ROUTE_ARGS="-droute_end_iter 0"`); the others are hand-written in the same formats.

| file | content | expected |
|---|---|---|
| route_drc_empty.rpt | the empty report of a clean route | 0 |
| route_drc_one.rpt | one Recheck violation on en1 | 1 |
| route_drc_two.rpt | a short and a spacing violation | 2 |
| route_drc_garbled.rpt | an entry followed by a line of no known form | refused |
| route_metrics_zero.json | router count 0, antenna nets 0 | 0 |
| route_metrics_one.json | router count 1, antenna nets 0 | agrees with route_drc_one.rpt |
| route_metrics_two.json | router count 2; antenna nets 3, then 1 after repair | 2 and 1 |
| route_metrics_no_antenna.json | no antenna count | refused |
| drc_clean.lyrdb | no markers | 0 |
| drc_three.lyrdb | M1.b twice, V1.a once | 3 |
| drc_multiple.lyrdb | one M1.b marker of multiplicity 2 | 2 |
| drc_truncated.lyrdb | drc_three.lyrdb cut off | refused |
| drc_no_items.lyrdb | no items element | refused |
| antenna_one.lyrdb | one Ant.b_Metal2 marker, as the kit's antenna deck writes it | 1 |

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
