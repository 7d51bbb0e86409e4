#!/usr/bin/env python3
"""Loop-gain phase margin."""
import argparse
import math
import sys

import numpy

import ngdata
from ngdata import DataError


# The column holds the return ratio of a negative-feedback loop with its
# sign taken out: T = -v(return)/v(injected). Then T is large at low
# frequency with a phase near 0 deg, and the margin is 180 + phase(T).
# The file without the minus sign starts near 180 deg and is refused.
START_PHASE_LIMIT_DEG = 90.0


def crossings(frequency, loop):
    """Frequencies where |T| crosses 1, with the unwrapped phase there."""
    log_frequency = numpy.log10(frequency)
    magnitude_db = 20.0 * numpy.log10(numpy.abs(loop))
    phase = numpy.degrees(numpy.unwrap(numpy.angle(loop)))
    above = magnitude_db > 0
    result = []
    for index in numpy.flatnonzero(above[:-1] != above[1:]):
        y0, y1 = magnitude_db[index], magnitude_db[index + 1]
        share = y0 / (y0 - y1)
        x = log_frequency[index] + share * (log_frequency[index + 1] - log_frequency[index])
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        result.append((10.0**x, angle, bool(above[index])))
    return result


def margin(table, name):
    """(phase margin in deg, unity-gain frequency in Hz)."""
    ngdata.require_scale(table, "frequency")
    loop = table.column(name)
    if not numpy.iscomplexobj(loop):
        raise DataError(f"{table.path}: column {name!r} is real; expected complex from .ac")
    if numpy.any(table.scale <= 0):
        raise DataError(f"{table.path}: frequency must be positive")
    if numpy.any(loop == 0):
        raise DataError(f"{table.path}: loop gain is zero at some frequency")
    start_phase = math.degrees(numpy.angle(loop[0]))
    if abs(loop[0]) <= 1:
        raise DataError(
            f"{table.path}: |T| = {abs(loop[0]):.3g} at {table.scale[0]:g} Hz; "
            f"expected above 1 at the start of the sweep"
        )
    if abs(start_phase) > START_PHASE_LIMIT_DEG:
        raise DataError(
            f"{table.path}: phase of T is {start_phase:+.1f} deg at {table.scale[0]:g} Hz; "
            f"expected within {START_PHASE_LIMIT_DEG:g} deg of 0. Is the sign of T "
            f"swapped (T = -v(return)/v(injected))?"
        )
    found = crossings(table.scale, loop)
    if not found:
        raise DataError(
            f"{table.path}: |T| never crosses 1 between "
            f"{table.scale[0]:g} and {table.scale[-1]:g} Hz"
        )
    if len(found) > 1:
        listing = ", ".join(
            f"{frequency:.4g} Hz ({'down' if falling else 'up'}, {180 + phase:.1f} deg)"
            for frequency, phase, falling in found
        )
        raise DataError(f"{table.path}: |T| crosses 1 {len(found)} times: {listing}")
    frequency, phase, _ = found[0]
    return 180.0 + phase, frequency


def compute(arguments, report):
    table = ngdata.read(arguments.ac, [arguments.loop])
    report(table.describe())
    loop = table.column(arguments.loop)
    report(
        f"T at {table.scale[0]:g} Hz: {20 * math.log10(abs(loop[0])):.1f} dB, "
        f"{math.degrees(numpy.angle(loop[0])):+.1f} deg"
    )
    pm, ugf = margin(table, arguments.loop)
    report(f"unity gain at {ugf:.6g} Hz, phase margin {pm:.2f} deg")
    return [("pm_deg", pm), ("ugf_mhz", ugf / 1e6)]


def parser():
    result = argparse.ArgumentParser(
        description="Phase margin of a loop gain T = -v(return)/v(injected) from .ac."
    )
    result.add_argument("--ac", metavar="FILE", required=True, help=".ac wrdata file")
    result.add_argument("--loop", default="T", help="complex loop-gain column")
    return result


def main(argv=None):
    return ngdata.run("phase_margin", compute, argv, parser())


if __name__ == "__main__":
    sys.exit(main())
