#!/usr/bin/env python3
"""Model bench test cases."""
import argparse
import math
import pathlib
import sys

import numpy

from make_cases import decade_sweep, header, row, table


HERE = pathlib.Path(__file__).resolve().parent / "model"

# OTA open loop
OTA_A0 = 1600.0
OTA_GBW_HZ = 20e6
OTA_P2_HZ = 25e6
OTA_GATE_F = 70e-15
OTA_GATE_V = 0.5

# output swing: vod = SWING_PEAK_V tanh(vid / SWING_WIDTH_V) about SWING_VCM_V
SWING_PEAK_V = 0.9
SWING_WIDTH_V = 0.4e-3
SWING_VCM_V = 0.62

# slew: a ramp to 90 % of the step, then an exponential of the same slope
SLEW_V_PER_S = 12e6
SLEW_FROM_V = 0.6
SLEW_TO_V = -0.6
SLEW_START_S = 1e-6

# leak: conductance at 1 Hz, and the stack's I-V with the same slope at zero
LEAK_S = 1.3e-10
LEAK_COUPLING_F = 0.5e-15
LEAK_VCM_V = 0.6
LEAK_ISAT_GATE_A = 6.8e-12
LEAK_VSLOPE_V = 0.026
LEAK_ISAT_OUT_A = 6.9e-12
LEAK_VTRANS_V = LEAK_ISAT_GATE_A * LEAK_ISAT_OUT_A / ((LEAK_ISAT_GATE_A + LEAK_ISAT_OUT_A) * LEAK_S)
LEAK_GATES_V = (0.6, 0.55, 0.65)

# overload: both outputs clipped from 100 to 150.1 us, then back with time constants of
# 0.2 and 0.3 us from 0.3 V and -0.25 V away, to a difference 6 mV below the one before
OVERLOAD_S = (100e-6, 150.1e-6)
OVERLOAD_TAU_S = (0.2e-6, 0.3e-6)
OVERLOAD_STEP_V = (0.3, -0.25)
OVERLOAD_SHIFT_V = -6e-3
OVERLOAD_RECOVERY_S = max(tau * math.log(abs(step) / 10e-3) for tau, step in zip(OVERLOAD_TAU_S, OVERLOAD_STEP_V))

# quasi-static tables: the model's figures less the transistors' are largest at
# 0.6 Vpp for the offset, at 1.2 Vpp on gn for the shift and at 0.3 Vpp, 100 Hz, for the THD
QS_VPP = (0.3, 0.6, 1.2)
QS_OFFSET_MV = (-0.002, -0.003, -0.002)
QS_SHIFT_MV = (2.0, 3.0, 3.4)
QS_THD1K_DBC = (-68.5, -66.6, -69.5)
QS_OFFSET_ERR_MV = 0.05
QS_SHIFT_ERR_MV = 0.4
QS_THD_ERR_DB = -0.7


def qs_columns(model):
    offset = numpy.array(QS_OFFSET_MV)
    shift_gp = numpy.array(QS_SHIFT_MV)
    shift_gn = numpy.array(QS_SHIFT_MV)
    thd1k = numpy.array(QS_THD1K_DBC)
    thd100 = thd1k + 20
    if model:
        offset = offset + numpy.array([0.0, QS_OFFSET_ERR_MV, -0.01])
        shift_gp = shift_gp + numpy.array([0.1, -0.2, 0.3])
        shift_gn = shift_gn + numpy.array([0.1, -0.2, QS_SHIFT_ERR_MV])
        thd1k = thd1k + numpy.array([0.1, 0.3, 0.2])
        thd100 = thd100 + numpy.array([QS_THD_ERR_DB, 0.3, 0.2])
    return [numpy.array(QS_VPP), offset, shift_gp, shift_gn, thd1k, thd100]


# gate network at code 3
NETWORK_CODE = 3
NETWORK_UNIT_F = 1.003e-12
NETWORK_PARASITIC_F = 38e-15
NETWORK_SWITCH_OHM = 2.4e3

# closed loop: the model 0.2 dB high at 400 kHz, more outside the band
CLOSED_BUMP_DB = 0.2
CLOSED_BUMP_HZ = 400e3
CLOSED_OUTSIDE_DB = (-1.0, 0.8)
CLOSED_OUTSIDE_HZ = (10.0, 5e6)


def two_pole(frequency, a0, gbw, p2):
    s = 1j * frequency
    return a0 / ((1 + s * a0 / gbw) * (1 + s / p2))


def ota_columns(frequency, a0=OTA_A0, gbw=OTA_GBW_HZ, p2=OTA_P2_HZ, sign=1):
    vid = numpy.ones_like(frequency, dtype=complex)
    vod = sign * two_pole(frequency, a0, gbw, p2) * vid
    vgp = OTA_GATE_V * numpy.ones_like(frequency, dtype=complex)
    igp = 2j * math.pi * frequency * OTA_GATE_F * vgp
    return [frequency, vod, vid, igp, vgp]


def swing_columns():
    vid = numpy.linspace(-3e-3, 3e-3, 121)
    vod = SWING_PEAK_V * numpy.tanh(vid / SWING_WIDTH_V)
    return [vid, SWING_VCM_V + vod / 2, SWING_VCM_V - vod / 2]


def swing_edges():
    """(high, low) output levels where the gain is a tenth of its peak."""
    at = math.acosh(math.sqrt(10.0))
    half = SWING_PEAK_V * math.tanh(at) / 2
    return SWING_VCM_V + half, SWING_VCM_V - half


def slew_signal(time, start=SLEW_FROM_V, stop=SLEW_TO_V, rate=SLEW_V_PER_S):
    step = stop - start
    ramp_end = SLEW_START_S + 0.9 * abs(step) / rate
    tau = 0.1 * abs(step) / rate
    values = numpy.full_like(time, start)
    ramp = (time >= SLEW_START_S) & (time < ramp_end)
    values[ramp] = start + math.copysign(rate, step) * (time[ramp] - SLEW_START_S)
    tail = time >= ramp_end
    values[tail] = stop - 0.1 * step * numpy.exp(-(time[tail] - ramp_end) / tau)
    return values


def leak_current(frequency, conductance=LEAK_S):
    # out of the held gate side per volt on o
    return -(conductance + 2j * math.pi * frequency * LEAK_COUPLING_F) * numpy.ones_like(frequency, dtype=complex)


def stack(gate, out, isat_gate, vslope, isat_out, vtrans):
    # gate and out against vcm; the series form of two weak-inversion pairs
    u = (gate - out) / (2 * vtrans)
    isg = isat_gate * numpy.exp(gate / vslope)
    t = numpy.tanh(u)
    return 2 * t / ((1 + t) / isg + (1 - t) / isat_out)


def leak_iv_columns():
    vo = numpy.round(numpy.arange(0.3, 0.9 + 1e-9, 0.01), 6)
    columns = [vo]
    for gate in LEAK_GATES_V:
        columns.append(stack(gate - LEAK_VCM_V, vo - LEAK_VCM_V, LEAK_ISAT_GATE_A, LEAK_VSLOPE_V, LEAK_ISAT_OUT_A,
                             LEAK_VTRANS_V))
    return columns


def overload_columns():
    start, release = OVERLOAD_S
    time = numpy.concatenate([numpy.arange(0, 90e-6, 10e-6), numpy.arange(90e-6, 100e-6, 2e-6),
                              numpy.linspace(100e-6, 150e-6, 6), release + numpy.arange(0, 2e-6, 0.025e-6),
                              numpy.arange(155e-6, 300e-6 + 1e-9, 10e-6)])
    outp = numpy.full_like(time, 0.6)
    outn = numpy.full_like(time, 0.6)
    clipped = (time > start) & (time < release)
    outp[clipped], outn[clipped] = 1.19, 0.01
    after = time >= release
    finals = (0.6 + OVERLOAD_SHIFT_V / 2, 0.6 - OVERLOAD_SHIFT_V / 2)
    for values, final, tau, step in zip((outp, outn), finals, OVERLOAD_TAU_S, OVERLOAD_STEP_V):
        values[after] = final + step * numpy.exp(-(time[after] - release) / tau)
    return [time, outp, outn]


def network_columns(frequency, code=NETWORK_CODE):
    s = 2j * math.pi * frequency
    units = 2**code
    into_input = 1 / (NETWORK_SWITCH_OHM / units + 1 / (s * units * NETWORK_UNIT_F))
    into_vcm = 1 / (NETWORK_SWITCH_OHM / (8 - units) + 1 / (s * (8 - units) * NETWORK_UNIT_F)) if units < 8 \
        else 0 * s
    into_feedback = s * NETWORK_UNIT_F
    top = into_input + into_vcm + into_feedback + s * NETWORK_PARASITIC_F
    return [frequency, top, into_input, into_vcm, into_feedback]


def closed_transistors(frequency):
    s = 1j * frequency
    return 8.0 * (s / 20.0) / (1 + s / 20.0) / (1 + s / 2e6 + (s / 2.5e6) ** 2)


def closed_model(frequency):
    # a Gaussian bump on log frequency, and steps outside the band
    bump = CLOSED_BUMP_DB * numpy.exp(-((numpy.log10(frequency / CLOSED_BUMP_HZ)) / 0.3) ** 2)
    outside = numpy.where(frequency <= CLOSED_OUTSIDE_HZ[0], CLOSED_OUTSIDE_DB[0], 0.0)
    outside += numpy.where(frequency >= CLOSED_OUTSIDE_HZ[1], CLOSED_OUTSIDE_DB[1], 0.0)
    return closed_transistors(frequency) * 10 ** ((bump + outside) / 20)


def all_cases():
    cases = {}
    frequency = decade_sweep(10.0, 1e9, 5)
    cases["ota_ac.dat"] = table(["frequency", "vod", "vid", "igp", "vgp"], ota_columns(frequency))
    cases["ota_inverted.dat"] = table(["frequency", "vod", "vid", "igp", "vgp"], ota_columns(frequency, sign=-1))
    cases["ota_dc.dat"] = table(["v-sweep", "outp", "outn"], swing_columns())

    # 2 ns steps across the step
    time = numpy.concatenate([numpy.linspace(0, 0.96e-6, 25), numpy.linspace(0.98e-6, 1.2e-6, 111),
                              numpy.linspace(1.25e-6, 3e-6, 36)])
    cases["slew_fall.dat"] = table(["time", "vod"], [time, slew_signal(time)])
    cases["slew_rise.dat"] = table(["time", "vod"], [time, slew_signal(time, SLEW_TO_V, SLEW_FROM_V)])

    low = decade_sweep(0.01, 100.0, 5)
    cases["leak_ac.dat"] = table(["frequency", "ig"], [low, leak_current(low)])

    cases["leak_iv.dat"] = table(["v-sweep", "imid", "ilow", "ihigh"], leak_iv_columns())
    cases["overload_model.dat"] = table(["time", "outp", "outn"], overload_columns())
    names = ["vpp", "offset_mv", "shift_gp_mv", "shift_gn_mv", "thd1k_dbc", "thd100_dbc"]
    cases["qs_amps_transistors.dat"] = table(names, qs_columns(model=False))
    cases["qs_amps_model.dat"] = table(names, qs_columns(model=True))

    network = decade_sweep(1e4, 1e7, 10)
    cases["network_ac.dat"] = table(["frequency", "itop", "iin", "icm", "ifb"], network_columns(network))

    closed = decade_sweep(0.1, 1e8, 10)
    source = numpy.ones_like(closed, dtype=complex)
    cases["closed_transistors.dat"] = table(["frequency", "out", "in"], [closed, closed_transistors(closed), source])
    cases["closed_model.dat"] = table(["frequency", "out", "in"], [closed, closed_model(closed), source])
    shifted = closed * 1.01
    cases["closed_shifted.dat"] = table(["frequency", "out", "in"], [shifted, closed_model(shifted), source])

    cases["op_offset.dat"] = header(["vdd", "outp", "outn"]) + row([1.2, 0.6012, 0.5991])
    return cases


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the model bench test cases.")
    parser.add_argument("--dir", type=pathlib.Path, default=HERE, help="output folder")
    arguments = parser.parse_args(argv)
    arguments.dir.mkdir(parents=True, exist_ok=True)
    for name, text in sorted(all_cases().items()):
        (arguments.dir / name).write_text(text, encoding="ascii")
        print(f"model_cases: {name}: {len(text)} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
