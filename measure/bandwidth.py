#!/usr/bin/env python3
"""Upper -3 dB frequency."""
import argparse
import math
import sys

import numpy
import scipy.interpolate
import scipy.optimize

import gain
import ngdata
from ngdata import DataError


# -3 dB means half power: 20*log10(1/sqrt(2)) = -3.0103 dB
DROP_DB = -10.0 * math.log10(2.0)


def crossing(frequency, response, at_hz, upward, path="input"):
    """Frequency where the gain first falls DROP_DB below the gain at at_hz,
    searching up (upward) or down from at_hz; None if it never does."""
    reference = gain.magnitude_at(frequency, response, at_hz, path)
    relative = 20.0 * numpy.log10(numpy.abs(response) / reference)
    log_frequency = numpy.log10(frequency)
    if upward:
        order = numpy.flatnonzero(frequency > at_hz)
    else:
        order = numpy.flatnonzero(frequency < at_hz)[::-1]

    # first sweep point past the drop, then the root of a shape-preserving
    # interpolant of dB against log frequency between it and its neighbour
    curve = scipy.interpolate.PchipInterpolator(log_frequency, relative - DROP_DB)
    previous_x = math.log10(at_hz)
    for index in order:
        x = log_frequency[index]
        if relative[index] <= DROP_DB:
            if curve(previous_x) <= 0:
                return 10.0**x
            return 10.0 ** scipy.optimize.brentq(curve, min(previous_x, x), max(previous_x, x), xtol=1e-9)
        previous_x = x
    return None


def read_response(arguments, report):
    table = ngdata.read(arguments.ac, [arguments.out, arguments.input])
    report(table.describe())
    response = gain.transfer(table, arguments.out, arguments.input)
    reference = gain.magnitude_at(table.scale, response, arguments.at, table.path)
    report(f"gain {20 * math.log10(reference):.4f} dB at {arguments.at:g} Hz")
    return table, response


def compute(arguments, report):
    table, response = read_response(arguments, report)
    frequency = crossing(table.scale, response, arguments.at, True, table.path)
    if frequency is None:
        raise DataError(
            f"{table.path}: gain stays within 3 dB of its {arguments.at:g} Hz value "
            f"up to {table.scale[-1]:g} Hz; extend the sweep"
        )
    report(f"upper -3 dB frequency {frequency:.6g} Hz")
    return [("bw_mhz", frequency / 1e6)]


def parser(description):
    result = argparse.ArgumentParser(description=description)
    result.add_argument("--ac", metavar="FILE", required=True, help=".ac wrdata file")
    result.add_argument("--at", type=float, default=gain.REFERENCE_HZ, help="reference frequency, Hz")
    result.add_argument("--out", default="out", help="output column")
    result.add_argument("--in", dest="input", default="in", help="input column")
    return result


def main(argv=None):
    return ngdata.run(
        "bandwidth", compute, argv,
        parser("Upper -3 dB frequency against the gain at 1 kHz."),
    )


if __name__ == "__main__":
    sys.exit(main())
