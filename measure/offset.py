#!/usr/bin/env python3
"""Output offset and mismatch pass."""
import argparse
import math
import sys

import numpy

import gain
import ngdata
from ngdata import DataError


# The .op file comes from "wrdata FILE v(outp) v(outn)" after op, with
# wr_singlescale: ngspice still writes a scale column first, named after
# the first node of the circuit. It is skipped.


def operating_point(path, outp_name, outn_name):
    table = ngdata.read(path, [outp_name, outn_name])
    if table.points != 1:
        raise DataError(f"{path}: {table.points} rows; an operating point has one")
    return table, float(table.column(outp_name)[0]), float(table.column(outn_name)[0])


def window_mean(table, name, t0, t1):
    """Time average of a column over [t0, t1], trapezoid rule."""
    time = table.scale
    inside = (time >= t0) & (time <= t1)
    if numpy.count_nonzero(inside) < gain.MINIMUM_POINTS:
        raise DataError(f"{table.path}: window {t0:g} .. {t1:g} s holds too few points")
    t = time[inside]
    v = table.column(name)[inside]
    return float(numpy.sum((v[1:] + v[:-1]) * numpy.diff(t)) / 2 / (t[-1] - t[0]))


def transient(arguments, report):
    """Mean outputs and gain error over whole periods of a test sine."""
    if arguments.freq is None or arguments.freq <= 0:
        raise DataError("--tran needs --freq above 0 Hz")
    if arguments.window is None:
        raise DataError("--tran needs --window T0 T1")
    if arguments.code is None:
        raise DataError("--tran needs --code")
    gain.check_code(arguments.code)
    t0, t1 = arguments.window
    periods = (t1 - t0) * arguments.freq
    if periods < 1 - 1e-9 or abs(periods - round(periods)) > 1e-6:
        raise DataError(f"window {t0:g} .. {t1:g} s is not a whole number of periods")
    names = [arguments.outp, arguments.outn, arguments.out, arguments.input]
    table = ngdata.read(arguments.tran, names)
    ngdata.require_scale(table, "time")
    report(table.describe())
    measured, _, _ = gain.window_gain_db(
        table, arguments.freq, t0, t1, arguments.out, arguments.input
    )
    err_db = measured - gain.nominal_db(arguments.code)
    report(f"code {arguments.code}: gain {measured:.4f} dB over {t0:g} .. {t1:g} s")
    outp = window_mean(table, arguments.outp, t0, t1)
    outn = window_mean(table, arguments.outn, t0, t1)
    return outp, outn, err_db


def verdict(offset_mv, err_db, offset_limit_mv, gain_limit_db):
    return int(abs(offset_mv) <= offset_limit_mv and abs(err_db) <= gain_limit_db)


def compute(arguments, report):
    sources = [arguments.op, arguments.values, arguments.tran]
    if sum(source is not None for source in sources) != 1:
        raise DataError("give exactly one of --op FILE, --values OUTP OUTN and --tran FILE")
    tran_err_db = None
    if arguments.tran is None and (arguments.freq is not None or arguments.window is not None):
        raise DataError("--freq and --window go with --tran")
    if arguments.tran is not None:
        if arguments.ac is not None or arguments.err_db is not None:
            raise DataError("--tran measures its own gain error; drop --ac and --err-db")
        outp, outn, tran_err_db = transient(arguments, report)
    elif arguments.op is not None:
        table, outp, outn = operating_point(arguments.op, arguments.outp, arguments.outn)
        report(table.describe())
    else:
        outp, outn = arguments.values
        if not (math.isfinite(outp) and math.isfinite(outn)):
            raise DataError("--values must be finite numbers")
        report(f"values: outp {outp:.6g} V, outn {outn:.6g} V")
    offset_mv = (outp - outn) * 1e3
    report(f"outp {outp:.6f} V, outn {outn:.6f} V, offset {offset_mv:+.3f} mV")
    figures = [("offset_mv", offset_mv)]

    # mc mode
    if tran_err_db is not None:
        err_db = tran_err_db
    elif arguments.ac is None and arguments.err_db is None:
        if arguments.code is not None:
            raise DataError("--code goes with --ac")
        return figures
    elif arguments.ac is not None and arguments.err_db is not None:
        raise DataError("give one of --ac and --err-db")
    elif arguments.ac is not None:
        if arguments.code is None:
            raise DataError("--ac needs --code")
        gain.check_code(arguments.code)
        table = ngdata.read(arguments.ac, [arguments.out, arguments.input])
        report(table.describe())
        measured = gain.ac_gain_db(table, arguments.out, arguments.input, arguments.at)
        err_db = measured - gain.nominal_db(arguments.code)
        report(f"code {arguments.code}: gain {measured:.4f} dB at {arguments.at:g} Hz")
    else:
        err_db = arguments.err_db
        if not math.isfinite(err_db):
            raise DataError("--err-db must be a finite number")
    passed = verdict(offset_mv, err_db, arguments.max_offset_mv, arguments.max_err_db)
    report(
        f"limits {arguments.max_offset_mv:g} mV, {arguments.max_err_db:g} dB: "
        f"{'pass' if passed else 'fail'}"
    )
    return figures + [("err_db", err_db), ("pass", passed)]


def parser():
    result = argparse.ArgumentParser(
        description="Output offset at DC; with a gain error, the mismatch pass figure."
    )
    result.add_argument("--op", metavar="FILE", help=".op wrdata file with outp and outn")
    result.add_argument("--values", nargs=2, type=float, metavar=("OUTP", "OUTN"), help="output voltages, V")
    result.add_argument("--outp", default="v(outp)", help="positive output column")
    result.add_argument("--outn", default="v(outn)", help="negative output column")
    result.add_argument("--ac", metavar="FILE", help=".ac wrdata file for the gain error")
    result.add_argument("--code", type=gain.code_number, help="gain code 0..3 for --ac")
    result.add_argument("--err-db", type=float, help="gain error in dB, instead of --ac")
    result.add_argument("--at", type=float, default=gain.REFERENCE_HZ, help="AC frequency, Hz")
    result.add_argument("--out", default="out", help="AC output column")
    result.add_argument("--in", dest="input", default="in", help="AC input column")
    result.add_argument("--tran", metavar="FILE", help=".tran wrdata file with outp, outn, out and in")
    result.add_argument("--freq", type=float, help="test sine frequency, Hz (tran mode)")
    result.add_argument("--window", nargs=2, type=float, metavar=("T0", "T1"), help="whole periods to average, s")
    result.add_argument("--max-offset-mv", type=float, default=30.0, help="offset limit, mV")
    result.add_argument("--max-err-db", type=float, default=0.3, help="gain error limit, dB")
    return result


def main(argv=None):
    return ngdata.run("offset", compute, argv, parser())


if __name__ == "__main__":
    sys.exit(main())
