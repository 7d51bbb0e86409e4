#!/usr/bin/env python3
"""Measurement test cases."""
import argparse
import math
import pathlib
import sys

import numpy


HERE = pathlib.Path(__file__).resolve().parent

# band-pass amplifier
BAND_GAIN_ERROR_DB = 0.1
BAND_CODE = 3
BAND_HP_HZ = 40.0
BAND_LP_HZ = 2.5e6
BAND_INPUT = 0.5 * numpy.exp(1j * math.radians(30.0))

# loop gains
LOOP_DC = 1000.0
LOOP_POLES_HZ = {
    "loop_two_pole.dat": (1e4, 2e7),
    "loop_three_pole.dat": (1e3, 1e6, 2e6),
    "loop_unstable.dat": (1e3, 1e5, 2e5),
}

# gain windows, 10 kHz sine
TRAN_FREQ_HZ = 1e4
TRAN_INPUT_V = 10e-3
TRAN_LAG_DEG = 3.0
TRAN_OFFSET_V = 2e-3
TRAN_WINDOWS = ((0, 50e-6, 150e-6), (1, 250e-6, 350e-6))
TRAN_ERRORS_DB = {"tran_gain.dat": (-0.25, 0.1), "tran_gain_swap.dat": (-0.1, 0.25)}

# THD record: 7 cycles in 64 samples; h5 folds to bin 29
THD_FS_HZ = 1e6
THD_COUNT = 64
THD_CYCLES = 7
THD_FREQ_HZ = THD_CYCLES * THD_FS_HZ / THD_COUNT
THD_FIRST_S = 20e-6
THD_AMPLITUDE_V = 0.6
THD_OFFSET_V = 4e-3
THD_HARMONICS_DBC = {2: -60.0, 5: -66.0}

# start-up: outputs settle exponentially after the ramp
SETTLE_AFTER_S = 10e-6
SETTLE_VCM_V = 0.6
SETTLE_OUTP = (0.3, 2e-6, 3e-3)
SETTLE_OUTN = (-0.25, 3e-6, -5e-3)

# start-up under a signal: the same decays on a periodic waveform
PERIODIC_PERIOD_S = 10e-6
PERIODIC_PEAK_V = 0.2
PERIODIC_H3_V = 0.02

# mismatch sample: 18 dB sine with an output offset
MC_OUTP_OFFSET_V = 4e-3
MC_OUTN_OFFSET_V = -3e-3
MC_ERROR_DB = -0.12
MC_WINDOW = (100e-6, 200e-6)

# operating point
OP_OUTP_V = 0.6123
OP_OUTN_V = 0.5978


# ngspice's layout, trailing spaces included
def header(names):
    return " " + "".join(f"{name:<16}" for name in names) + "\n"


def row(values):
    return "".join(f"{value: .8e} " for value in values) + "\n"


def table(names, columns):
    """wrdata text; a complex column becomes two columns of one name."""
    labels, data = [], []
    for name, column in zip(names, columns):
        column = numpy.asarray(column)
        if numpy.iscomplexobj(column):
            labels += [name, name]
            data += [column.real, column.imag]
        else:
            labels.append(name)
            data.append(column)
    rows = numpy.column_stack(data)
    return header(labels) + "".join(row(values) for values in rows)


def decade_sweep(start, stop, per_decade):
    count = int(round(math.log10(stop / start) * per_decade)) + 1
    return numpy.logspace(math.log10(start), math.log10(stop), count)


def band_response(frequency):
    gain = 2**BAND_CODE * 10 ** (BAND_GAIN_ERROR_DB / 20)
    s = 1j * frequency
    return gain * (s / BAND_HP_HZ) / (1 + s / BAND_HP_HZ) / (1 + s / BAND_LP_HZ)


def loop_response(frequency, poles):
    response = LOOP_DC * numpy.ones_like(frequency, dtype=complex)
    for pole in poles:
        response /= 1 + 1j * frequency / pole
    return response


def ac_cases():
    cases = {}
    frequency = decade_sweep(1.0, 1e8, 10)
    source = BAND_INPUT * numpy.ones_like(frequency)
    out = band_response(frequency) * source
    cases["ac_band.dat"] = table(["frequency", "out", "in"], [frequency, out, source])
    cases["ac_inverted.dat"] = table(["frequency", "out", "in"], [frequency, -out, source])

    # sweep above the 1 kHz reference
    narrow = decade_sweep(1e4, 1e6, 5)
    cases["ac_narrow.dat"] = table(
        ["frequency", "out", "in"], [narrow, band_response(narrow), numpy.ones_like(narrow, dtype=complex)]
    )

    # flat: no -3 dB point either side
    flat = decade_sweep(10.0, 1e5, 2)
    level = 8.0 * numpy.ones_like(flat, dtype=complex)
    cases["ac_flat.dat"] = table(["frequency", "out", "in"], [flat, level, level / 8.0])

    # loop gains, and one with the sign left in
    sweep = decade_sweep(100.0, 1e9, 10)
    for name, poles in LOOP_POLES_HZ.items():
        cases[name] = table(["frequency", "T"], [sweep, loop_response(sweep, poles)])
    poles = LOOP_POLES_HZ["loop_two_pole.dat"]
    cases["loop_sign.dat"] = table(["frequency", "T"], [sweep, -loop_response(sweep, poles)])
    return cases


def tran_sine(time, amplitude, phase_deg=0.0, offset=0.0):
    return offset + amplitude * numpy.sin(2 * math.pi * TRAN_FREQ_HZ * time + math.radians(phase_deg))


def tran_cases():
    cases = {}
    time = numpy.arange(101) * 4e-6
    source = tran_sine(time, TRAN_INPUT_V)
    for name, errors in TRAN_ERRORS_DB.items():
        out = numpy.zeros_like(time)
        for (code, start, _), error in zip(TRAN_WINDOWS, errors):
            # each code holds from 100 us before its window to 100 us after
            held = (time >= start - 50e-6) & (time < start + 150e-6)
            amplitude = TRAN_INPUT_V * 2**code * 10 ** (error / 20)
            out[held] = tran_sine(time[held], amplitude, -TRAN_LAG_DEG, TRAN_OFFSET_V)
        cases[name] = table(["time", "out", "in"], [time, out, source])

    # inverted output at code 0
    short = time[:26]
    cases["tran_gain_inverted.dat"] = table(
        ["time", "out", "in"], [short, -tran_sine(short, TRAN_INPUT_V), tran_sine(short, TRAN_INPUT_V)]
    )

    # THD record: points on every sample instant and half-way between
    half = 0.5 / THD_FS_HZ
    fine = THD_FIRST_S + half * numpy.arange(-4, 2 * THD_COUNT + 4)
    coarse = THD_FIRST_S + 2e-6 * numpy.arange(-1, THD_COUNT // 2 + 2)
    for name, instants in (("tran_thd.dat", fine), ("tran_thd_coarse.dat", coarse)):
        cases[name] = table(["time", "out"], [instants, thd_signal(instants)])

    # start-up
    for name, outp, outn in (
        ("tran_settle.dat", SETTLE_OUTP, SETTLE_OUTN),
        ("tran_settle_swap.dat", SETTLE_OUTN, SETTLE_OUTP),
    ):
        time = numpy.concatenate([numpy.arange(60) * 0.5e-6, 30e-6 + numpy.arange(21) * 2e-6])
        vcm = SETTLE_VCM_V * numpy.ones_like(time)
        columns = [time, settle_signal(time, *outp), settle_signal(time, *outn), vcm]
        cases[name] = table(["time", "v(outp)", "v(outn)", "v(vcm)"], columns)
    time = numpy.arange(101) * 0.6e-6
    vcm = SETTLE_VCM_V * numpy.ones_like(time)
    columns = [time, periodic_signal(time, 1, *SETTLE_OUTP), periodic_signal(time, -1, *SETTLE_OUTN), vcm]
    cases["tran_settle_periodic.dat"] = table(["time", "v(outp)", "v(outn)", "v(vcm)"], columns)

    # mismatch sample: offset held by each output, gain error at code 3
    time = numpy.arange(81) * 2.5e-6
    source = tran_sine(time, TRAN_INPUT_V)
    half = 0.5 * TRAN_INPUT_V * 8 * 10 ** (MC_ERROR_DB / 20)
    outp = tran_sine(time, half, -TRAN_LAG_DEG, 0.6 + MC_OUTP_OFFSET_V)
    outn = tran_sine(time, -half, -TRAN_LAG_DEG, 0.6 + MC_OUTN_OFFSET_V)
    cases["tran_mc.dat"] = table(
        ["time", "v(outp)", "v(outn)", "out", "in"], [time, outp, outn, outp - outn, source]
    )
    return cases


def thd_signal(time):
    angle = 2 * math.pi * THD_FREQ_HZ * time + 0.3
    signal = THD_OFFSET_V + THD_AMPLITUDE_V * numpy.sin(angle)
    for harmonic, level in THD_HARMONICS_DBC.items():
        signal += THD_AMPLITUDE_V * 10 ** (level / 20) * numpy.sin(harmonic * angle + 0.7 * harmonic)
    return signal


def settle_signal(time, step, tau, offset):
    """0 V during the ramp, then an exponential towards vcm + offset."""
    final = SETTLE_VCM_V + offset
    after = numpy.clip(time - SETTLE_AFTER_S, 0, None)
    ramp = (final + step) * time / SETTLE_AFTER_S
    return numpy.where(time < SETTLE_AFTER_S, ramp, final + step * numpy.exp(-after / tau))


def periodic_signal(time, sign, step, tau, offset):
    """settle_signal with a sine and its third harmonic on top."""
    angle = 2 * math.pi * time / PERIODIC_PERIOD_S
    wave = PERIODIC_PEAK_V * numpy.sin(angle) + PERIODIC_H3_V * numpy.sin(3 * angle + 0.4)
    return settle_signal(time, step, tau, offset) + sign * wave


def other_cases():
    cases = {}
    cases["op_offset.dat"] = header(["vdd", "v(outp)", "v(outn)"]) + row([1.2, OP_OUTP_V, OP_OUTN_V])
    cases["op_two_rows.dat"] = cases["op_offset.dat"] + row([1.2, OP_OUTP_V, OP_OUTN_V])

    return cases


def all_cases():
    cases = {}
    for group in (ac_cases(), tran_cases(), other_cases()):
        cases.update(group)
    return cases


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the wrdata test cases.")
    parser.add_argument("--dir", type=pathlib.Path, default=HERE, help="output folder")
    arguments = parser.parse_args(argv)
    arguments.dir.mkdir(parents=True, exist_ok=True)
    for name, text in sorted(all_cases().items()):
        (arguments.dir / name).write_text(text, encoding="ascii")
        print(f"make_cases: {name}: {len(text)} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
