#!/usr/bin/env python3
"""Start-up settling time."""
import argparse
import sys

import numpy

import ngdata
from ngdata import DataError


BAND_V = 10e-3
STEADY_V = 2e-3


def span(time, values, t0, t1):
    """Times and values over [t0, t1], ends interpolated."""
    inside = (time > t0) & (time < t1)
    times = numpy.concatenate([[t0], time[inside], [t1]])
    return times, numpy.interp(times, time, values)


def tail_mean(time, values, t0, t1):
    """Time-weighted mean over [t0, t1]."""
    times, points = span(time, values, t0, t1)
    area = numpy.sum((points[1:] + points[:-1]) * numpy.diff(times)) / 2
    return area / (t1 - t0)


def settling_time(time, values, final, after, band=BAND_V):
    """Time after 'after' when the signal enters and stays within band of final."""
    times, points = span(time, values, after, time[-1])
    deviation = points - final
    outside = numpy.flatnonzero(numpy.abs(deviation) > band)
    if len(outside) == 0:
        return 0.0
    index = outside[-1]
    if index == len(points) - 1:
        return None
    # band edge between index and index + 1
    edge = band if deviation[index] > 0 else -band
    share = (edge - deviation[index]) / (deviation[index + 1] - deviation[index])
    return times[index] + share * (times[index + 1] - times[index]) - after


def compute(arguments, report):
    names = [arguments.outp, arguments.outn, arguments.vcm]
    table = ngdata.read(arguments.tran, names)
    ngdata.require_scale(table, "time")
    report(table.describe())
    time = table.scale
    start, end = time[0], time[-1]
    tail = arguments.tail
    if tail <= 0:
        raise DataError("--tail must be above 0 s")
    if not arguments.band > 0 or not arguments.steady > 0:
        raise DataError("--band and --steady must be above 0 V")
    if end - start < tail:
        raise DataError(f"{table.path}: run of {end - start:g} s is shorter than the tail {tail:g} s")
    if not start <= arguments.after < end:
        raise DataError(f"--after {arguments.after:g} s is outside the run {start:g} .. {end:g} s")
    tail_start = end - tail
    if tail_start < arguments.after:
        raise DataError(
            f"tail {tail_start:g} .. {end:g} s begins before --after {arguments.after:g} s; "
            f"run longer or shorten the tail"
        )
    finals = {}
    for name in names:
        times, points = span(time, table.column(name), tail_start, end)
        movement = numpy.max(points) - numpy.min(points)
        finals[name] = tail_mean(time, table.column(name), tail_start, end)
        report(
            f"{name}: final {finals[name]:.6f} V, moves {movement * 1e3:.3f} mV "
            f"over the last {tail:g} s"
        )
        if movement > arguments.steady:
            raise DataError(
                f"{name} is not steady: moves {movement * 1e3:.3f} mV over the last "
                f"{tail:g} s (limit {arguments.steady * 1e3:g} mV)"
            )
    settle = []
    for name in (arguments.outp, arguments.outn):
        value = settling_time(time, table.column(name), finals[name], arguments.after, arguments.band)
        if value is None:
            raise DataError(f"{name} is outside the band at the end of the run")
        report(f"{name}: settles {value * 1e6:.3f} us after {arguments.after:g} s")
        settle.append(value)
    offsets = [abs(finals[name] - finals[arguments.vcm]) for name in (arguments.outp, arguments.outn)]
    return [(arguments.figure, max(settle) * 1e6), ("final_offset_mv", max(offsets) * 1e3)]


def parser():
    result = argparse.ArgumentParser(
        description="Time after the supply ramp until both outputs settle within 10 mV."
    )
    result.add_argument("--tran", metavar="FILE", required=True, help=".tran wrdata file")
    result.add_argument("--after", type=float, required=True, help="end of the supply ramp, s")
    result.add_argument("--tail", type=float, required=True, help="final-value window at the end, s")
    result.add_argument("--outp", default="v(outp)", help="positive output column")
    result.add_argument("--outn", default="v(outn)", help="negative output column")
    result.add_argument("--vcm", default="v(vcm)", help="common-mode reference column")
    result.add_argument("--band", type=float, default=BAND_V, help="settling band, V")
    result.add_argument("--figure", default="settle_us", help="name of the printed settling time")
    result.add_argument("--steady", type=float, default=STEADY_V, help="largest tail movement, V")
    return result


def main(argv=None):
    return ngdata.run("settle", compute, argv, parser())


if __name__ == "__main__":
    sys.exit(main())
