#!/usr/bin/env python3
"""Closed-loop gain error."""
import argparse
import math
import sys

import numpy
import scipy.linalg

import ngdata
from ngdata import DataError


REFERENCE_HZ = 1e3
PHASE_LIMIT_DEG = 30.0
MINIMUM_POINTS = 20


def nominal_db(code):
    return 20.0 * math.log10(2**code)


def check_code(code):
    if code not in (0, 1, 2, 3):
        raise DataError(f"gain code {code} is not 0..3")


def code_number(text):
    """Gain code from "3" or "3.0"; signoff passes a row's parameter as a float."""
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"gain code {text!r} is not a number") from None
    if not value.is_integer():
        raise argparse.ArgumentTypeError(f"gain code {text!r} is not a whole number")
    return int(value)


# AC mode

def transfer(table, out_name, in_name):
    """Complex out/in over frequency."""
    ngdata.require_scale(table, "frequency")
    out = table.column(out_name)
    source = table.column(in_name)
    for name, values in ((out_name, out), (in_name, source)):
        if not numpy.iscomplexobj(values):
            raise DataError(f"{table.path}: column {name!r} is real; expected complex from .ac")
    if numpy.any(table.scale <= 0):
        raise DataError(f"{table.path}: frequency must be positive")
    if numpy.any(source == 0):
        raise DataError(f"{table.path}: input {in_name!r} is zero at some frequency")
    return out / source


def magnitude_at(frequency, response, at_hz, path="input"):
    """|response| at at_hz, log-log interpolation."""
    if not frequency[0] <= at_hz <= frequency[-1]:
        raise DataError(
            f"{path}: {at_hz:g} Hz is outside the sweep "
            f"{frequency[0]:g} .. {frequency[-1]:g} Hz"
        )
    magnitude = numpy.abs(response)
    if numpy.any(magnitude <= 0):
        raise DataError(f"{path}: zero magnitude in the sweep")
    log_magnitude = numpy.interp(
        math.log10(at_hz), numpy.log10(frequency), numpy.log10(magnitude)
    )
    return 10.0**log_magnitude


def phase_at(frequency, response, at_hz):
    """Phase of response at at_hz in degrees, -180 .. 180."""
    phase = numpy.degrees(numpy.unwrap(numpy.angle(response)))
    value = numpy.interp(math.log10(at_hz), numpy.log10(frequency), phase)
    return (value + 180.0) % 360.0 - 180.0


def ac_gain_db(table, out_name="out", in_name="in", at_hz=REFERENCE_HZ):
    response = transfer(table, out_name, in_name)
    gain = 20.0 * math.log10(magnitude_at(table.scale, response, at_hz, table.path))

    # magnitude alone passes an inverted output
    phase = phase_at(table.scale, response, at_hz)
    if abs(phase) > PHASE_LIMIT_DEG:
        raise DataError(
            f"{table.path}: {out_name} is {phase:+.1f} deg from {in_name} at {at_hz:g} Hz; "
            f"expected in phase within {PHASE_LIMIT_DEG:g} deg (inverted?)"
        )
    return gain


# Tran mode

def fit_sine(time, values, frequency, t0, t1):
    """Weighted least squares: offset, sin, cos. Returns (amplitude, phase_deg)."""
    inside = (time >= t0) & (time <= t1)
    t = time[inside]
    v = values[inside]
    # trapezoid weights: uneven steps count by their length
    weights = numpy.empty_like(t)
    weights[1:-1] = (t[2:] - t[:-2]) / 2
    weights[0] = (t[1] - t[0]) / 2
    weights[-1] = (t[-1] - t[-2]) / 2
    root = numpy.sqrt(weights)
    angle = 2 * math.pi * frequency * t
    basis = numpy.column_stack([numpy.ones_like(t), numpy.sin(angle), numpy.cos(angle)])
    solution, _, rank, _ = scipy.linalg.lstsq(basis * root[:, None], v * root)
    if rank < 3:
        raise DataError("sine fit is singular; window too short")
    _, sine, cosine = solution
    amplitude = math.hypot(sine, cosine)

    # a wrong --freq or a flat trace still fits some tiny sine
    residual = v - basis @ solution
    residual_power = numpy.sum(weights * residual**2) / numpy.sum(weights)
    if amplitude <= 1e-9 * numpy.max(numpy.abs(v)) or not amplitude**2 / 2 > residual_power:
        raise DataError(
            f"no sine at {frequency:g} Hz in {t0:g} .. {t1:g} s: fitted amplitude "
            f"{amplitude:.3g}, rms residual {math.sqrt(residual_power):.3g}"
        )
    return amplitude, math.degrees(math.atan2(cosine, sine))


def window_gain_db(table, frequency, t0, t1, out_name="out", in_name="in"):
    """Gain in dB and output phase against input in one window."""
    time = table.scale
    if not t0 < t1:
        raise DataError(f"window {t0:g} .. {t1:g} s is empty")
    if t0 < time[0] or t1 > time[-1]:
        raise DataError(
            f"{table.path}: window {t0:g} .. {t1:g} s is outside the run "
            f"{time[0]:g} .. {time[-1]:g} s"
        )
    # one period exactly is enough; allow for rounding of t0, t1 and freq
    if (t1 - t0) * frequency < 1.0 - 1e-9:
        raise DataError(f"window {t0:g} .. {t1:g} s holds less than one period")
    points = int(numpy.count_nonzero((time >= t0) & (time <= t1)))
    if points < MINIMUM_POINTS:
        raise DataError(f"window {t0:g} .. {t1:g} s holds {points} points; need {MINIMUM_POINTS}")
    out_amplitude, out_phase = fit_sine(time, table.column(out_name), frequency, t0, t1)
    in_amplitude, in_phase = fit_sine(time, table.column(in_name), frequency, t0, t1)
    if in_amplitude <= 0 or out_amplitude <= 0:
        raise DataError(f"window {t0:g} .. {t1:g} s: no sine at {frequency:g} Hz")
    phase = (out_phase - in_phase + 180.0) % 360.0 - 180.0
    return 20.0 * math.log10(out_amplitude / in_amplitude), phase, points


def worst(errors):
    """Largest magnitude, sign kept; first wins a tie."""
    result = errors[0]
    for error in errors[1:]:
        if abs(error) > abs(result):
            result = error
    return result


def compute(arguments, report):
    if (arguments.ac is None) == (arguments.tran is None):
        raise DataError("give exactly one of --ac and --tran")
    if arguments.ac is not None:
        if arguments.code is None:
            raise DataError("--ac needs --code")
        if arguments.window:
            raise DataError("--window is for --tran")
        if arguments.magnitude:
            raise DataError("--magnitude is for --tran")
        check_code(arguments.code)
        table = ngdata.read(arguments.ac, [arguments.out, arguments.input])
        report(table.describe())
        gain = ac_gain_db(table, arguments.out, arguments.input, arguments.at)
        error = gain - nominal_db(arguments.code)
        report(
            f"code {arguments.code}: gain {gain:.4f} dB at {arguments.at:g} Hz, "
            f"nominal {nominal_db(arguments.code):.4f} dB"
        )
        return [("err_db", error)]

    # tran
    if arguments.freq is None or arguments.freq <= 0:
        raise DataError("--tran needs --freq above 0 Hz")
    if not arguments.window:
        raise DataError("--tran needs at least one --window CODE T0 T1")
    if arguments.code is not None:
        raise DataError("with --tran the code goes in --window CODE T0 T1")
    windows = []
    for code_text, t0_text, t1_text in arguments.window:
        try:
            code = code_number(code_text)
            t0 = float(t0_text)
            t1 = float(t1_text)
        except (ValueError, argparse.ArgumentTypeError):
            raise DataError(f"bad --window {code_text} {t0_text} {t1_text}") from None
        check_code(code)
        if any(code == seen for seen, _, _ in windows):
            raise DataError(f"gain code {code} has two windows")
        windows.append((code, t0, t1))
    table = ngdata.read(arguments.tran, [arguments.out, arguments.input])
    ngdata.require_scale(table, "time")
    report(table.describe())
    figures = []
    for code, t0, t1 in windows:
        gain, phase, points = window_gain_db(
            table, arguments.freq, t0, t1, arguments.out, arguments.input
        )
        report(
            f"code {code}: {points} points in {t0:g} .. {t1:g} s, gain {gain:.4f} dB, "
            f"nominal {nominal_db(code):.4f} dB, phase {phase:+.2f} deg"
        )
        if abs(phase) > PHASE_LIMIT_DEG:
            raise DataError(
                f"code {code}: output is {phase:+.1f} deg from the input; "
                f"expected in phase within {PHASE_LIMIT_DEG:g} deg (inverted?)"
            )
        figures.append((f"err_db_code{code}", gain - nominal_db(code)))
    largest = worst([value for _, value in figures])
    if arguments.magnitude:
        largest = abs(largest)
    return [("err_db", largest)] + figures


def parser():
    result = argparse.ArgumentParser(
        description="Gain error in dB against 20*log10(2**code), from .ac or .tran."
    )
    result.add_argument("--ac", metavar="FILE", help=".ac wrdata file")
    result.add_argument("--tran", metavar="FILE", help=".tran wrdata file")
    result.add_argument("--code", type=code_number, help="gain code 0..3 (AC mode)")
    result.add_argument("--at", type=float, default=REFERENCE_HZ, help="AC frequency, Hz")
    result.add_argument("--freq", type=float, help="test sine frequency, Hz (tran mode)")
    result.add_argument(
        "--window", nargs=3, action="append", default=[],
        metavar=("CODE", "T0", "T1"), help="fit window in s (tran mode, repeatable)",
    )
    result.add_argument("--out", default="out", help="output column")
    result.add_argument("--in", dest="input", default="in", help="input column")
    result.add_argument(
        "--magnitude", action="store_true", help="tran mode: print the worst error without its sign"
    )
    return result


def main(argv=None):
    return ngdata.run("gain", compute, argv, parser())


if __name__ == "__main__":
    sys.exit(main())
