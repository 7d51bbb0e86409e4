#!/usr/bin/env python3
"""Start-up settling time."""
import argparse
import sys

import numpy
import scipy.integrate
import scipy.linalg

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
    return scipy.integrate.trapezoid(points, times) / (t1 - t0)


def harmonic_basis(times, period, harmonics):
    """Columns: 1, then sin and cos of each harmonic of 1/period."""
    angle = 2 * numpy.pi * numpy.outer(times, numpy.arange(1, harmonics + 1)) / period
    return numpy.column_stack([numpy.ones_like(times), numpy.sin(angle), numpy.cos(angle)])


class Periodic:
    """Least-squares fit of DC and harmonics over whole periods of the tail."""

    def __init__(self, time, values, period, harmonics, t0, t1):
        inside = (time >= t0) & (time <= t1)
        times, points = time[inside], values[inside]
        unknowns = 2 * harmonics + 1
        if len(times) < 2 * unknowns:
            raise DataError(
                f"tail {t0:g} .. {t1:g} s holds {len(times)} points; "
                f"{harmonics} harmonics need {2 * unknowns}"
            )
        basis = harmonic_basis(times, period, harmonics)
        self.coefficients, _, rank, _ = scipy.linalg.lstsq(basis, points)
        if rank < unknowns:
            raise DataError(f"periodic fit over {t0:g} .. {t1:g} s is singular")
        self.period = period
        self.harmonics = harmonics
        self.residual = float(numpy.max(numpy.abs(points - basis @ self.coefficients)))

    @property
    def mean(self):
        return float(self.coefficients[0])

    @property
    def amplitude(self):
        return float(numpy.hypot(self.coefficients[1], self.coefficients[1 + self.harmonics]))

    def __call__(self, times):
        return harmonic_basis(numpy.asarray(times, dtype=float), self.period, self.harmonics) @ self.coefficients


def settling_time(time, values, final, after, band=BAND_V):
    """Time after 'after' when the signal enters and stays within band of
    final, a number or a callable of time."""
    times, points = span(time, values, after, time[-1])
    deviation = points - (final(times) if callable(final) else final)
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


def steady_final(arguments, table, name, t0, t1, report):
    """Mean over the tail of a signal that must stay still there."""
    times, points = span(table.scale, table.column(name), t0, t1)
    movement = numpy.max(points) - numpy.min(points)
    final = tail_mean(table.scale, table.column(name), t0, t1)
    report(f"{name}: final {final:.6f} V, moves {movement * 1e3:.3f} mV over {t0:g} .. {t1:g} s")
    if movement > arguments.steady:
        raise DataError(
            f"{name} is not steady: moves {movement * 1e3:.3f} mV over {t0:g} .. {t1:g} s "
            f"(limit {arguments.steady * 1e3:g} mV)"
        )
    return final


def periodic_finals(arguments, table, t0, t1, report):
    """Final periodic waveform of each output, and the steady vcm."""
    period = arguments.period
    if not period > 0 or arguments.harmonics < 1:
        raise DataError("--period must be above 0 s and --harmonics at least 1")
    periods = (t1 - t0) / period
    if periods < 1 - 1e-9 or abs(periods - round(periods)) > 1e-6:
        raise DataError(f"tail of {t1 - t0:g} s is not a whole number of {period:g} s periods")
    finals, levels = {}, {}
    for name in (arguments.outp, arguments.outn):
        fit = Periodic(table.scale, table.column(name), period, arguments.harmonics, t0, t1)
        report(
            f"{name}: final waveform mean {fit.mean:.6f} V, fundamental {fit.amplitude * 1e3:.3f} mV peak, "
            f"largest residual {fit.residual * 1e3:.3f} mV over {t0:g} .. {t1:g} s"
        )
        if fit.residual > arguments.steady:
            raise DataError(
                f"{name} is not periodic: residual {fit.residual * 1e3:.3f} mV over {t0:g} .. {t1:g} s "
                f"(limit {arguments.steady * 1e3:g} mV)"
            )
        finals[name], levels[name] = fit, fit.mean
    levels[arguments.vcm] = steady_final(arguments, table, arguments.vcm, t0, t1, report)
    return finals, levels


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
    if arguments.period is not None:
        finals, levels = periodic_finals(arguments, table, tail_start, end, report)
    else:
        finals = {}
        for name in names:
            finals[name] = steady_final(arguments, table, name, tail_start, end, report)
        levels = finals
    settle = []
    for name in (arguments.outp, arguments.outn):
        value = settling_time(time, table.column(name), finals[name], arguments.after, arguments.band)
        if value is None:
            raise DataError(f"{name} is outside the band at the end of the run")
        report(f"{name}: settles {value * 1e6:.3f} us after {arguments.after:g} s")
        settle.append(value)
    offsets = [abs(levels[name] - levels[arguments.vcm]) for name in (arguments.outp, arguments.outn)]
    return [(arguments.figure, max(settle) * 1e6), ("final_offset_mv", max(offsets) * 1e3)]


def parser():
    result = argparse.ArgumentParser(
        description="Time after the supply ramp until both outputs stay within 10 mV of their final value or waveform."
    )
    result.add_argument("--tran", metavar="FILE", required=True, help=".tran wrdata file")
    result.add_argument("--after", type=float, required=True, help="end of the supply ramp, s")
    result.add_argument("--tail", type=float, required=True, help="final-value window at the end, s")
    result.add_argument("--outp", default="v(outp)", help="positive output column")
    result.add_argument("--outn", default="v(outn)", help="negative output column")
    result.add_argument("--vcm", default="v(vcm)", help="common-mode reference column")
    result.add_argument("--band", type=float, default=BAND_V, help="settling band, V")
    result.add_argument("--figure", default="settle_us", help="name of the printed settling time")
    result.add_argument("--steady", type=float, default=STEADY_V, help="largest tail movement or fit residual, V")
    result.add_argument("--period", type=float, help="signal period, s: settle to the final periodic waveform")
    result.add_argument("--harmonics", type=int, default=9, help="harmonics in the periodic fit")
    return result


def main(argv=None):
    return ngdata.run("settle", compute, argv, parser())


if __name__ == "__main__":
    sys.exit(main())
