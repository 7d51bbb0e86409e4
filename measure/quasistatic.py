#!/usr/bin/env python3
"""Quasi-static gate leak: offset, gate shift and THD."""
import argparse
import math
import sys

import numpy
import scipy.fft
import scipy.optimize

import ngdata
from ngdata import DataError


# Table from the QFG DC fixture, one row a DC point, blocks of equal vgc:
#   vd vgc outp outn ilp iln cf
# A block is one sweep of vd, or two halves that start at the same vd and run
# out opposite ways.
# ngspice's wrdata puts the sweep scale (v-sweep) before vd; it is skipped.
# ilp, iln: current the hold drives into gp, gn (positive = the circuit
# draws it out of the gate). Cf runs from gp to outn and from gn to outp.
#
# Under a sine the gates hold still and each gate's current must average
# to zero over a period. What the gate draws, its Cf takes from the
# opposite output: V(outn)_k = ILp_k / (j k w Cf), V(outp)_k = ILn_k / (...).

COLUMNS = ["vd", "vgc", "outp", "outn", "ilp", "iln", "cf"]
SAMPLES = 4096
HARMONICS = numpy.arange(2, 32)
MINIMUM_POINTS = 4
# ngspice's default vntol: smaller turns are solver noise
TURN_SLACK_V = 1e-6
# of the largest gate current in the table
RESIDUAL_LIMIT = 1e-6
MAX_HALVINGS = 8
THD_FLOOR = 1e-15
ANGLE = 2 * math.pi * numpy.arange(SAMPLES) / SAMPLES
SINE = numpy.sin(ANGLE)


class Block:
    """One vd sweep at one vgc, as functions of vout = outp - outn."""

    def __init__(self, vgc, vout, vd, ilp, iln, rising):
        self.vgc = vgc
        self.vout = vout
        self.vd = vd
        self.ilp = ilp
        self.iln = iln
        self.rising = rising


def halves_joined(where, vd, vout, ilp, iln):
    """One sweep, or two halves that start at the same vd and run out opposite ways."""
    step = numpy.diff(vd)
    if numpy.all(step > 0) or numpy.all(step < 0):
        return vd, vout, ilp, iln
    first = numpy.sign(step[0])
    turn = int(numpy.flatnonzero(numpy.sign(step) != first)[0])
    second = numpy.sign(step[turn + 1:]) if turn + 1 < len(step) else numpy.array([])
    start_slack = 1e-3 * numpy.max(numpy.abs(step))
    if (first == 0 or len(second) == 0 or not numpy.all(second == -first)
            or abs(vd[turn + 1] - vd[0]) > start_slack):
        raise DataError(f"{where}: vd does not run one way, nor in two halves out from one start")
    # the second half's start repeats the first's
    keep = numpy.r_[0:turn + 1, turn + 2:len(vd)]
    return vd[keep], vout[keep], ilp[keep], iln[keep]


def split_block(path, level, rows, vd, vout, ilp, iln):
    where = f"{path}: block vgc {level:g} V (data rows {rows[0] + 1}..{rows[-1] + 1})"
    if len(rows) < MINIMUM_POINTS:
        raise DataError(f"{where} has {len(rows)} points; need {MINIMUM_POINTS}")
    vd, vout, ilp, iln = halves_joined(where, vd, vout, ilp, iln)
    order = numpy.argsort(vd)
    vd, vout, ilp, iln = vd[order], vout[order], ilp[order], iln[order]
    rising = vout[-1] > vout[0]
    if vout[-1] == vout[0]:
        raise DataError(f"{where}: outp - outn does not move over vd")
    if not rising:
        vd, vout, ilp, iln = vd[::-1], vout[::-1], ilp[::-1], iln[::-1]
    turn = numpy.diff(vout)
    worst = int(numpy.argmin(turn))
    if turn[worst] < -TURN_SLACK_V:
        raise DataError(
            f"{where}: outp - outn is not monotonic in vd; it turns back by "
            f"{-1e3 * turn[worst]:.3g} mV at vd {vd[worst + 1]:.6g} V"
        )

    # flatten solver noise, merge equal outputs
    vout = numpy.maximum.accumulate(vout)
    unique, index = numpy.unique(vout, return_inverse=True)
    count = numpy.bincount(index)

    def merged(values):
        return numpy.bincount(index, weights=values) / count

    return Block(level, unique, merged(vd), merged(ilp), merged(iln), rising)


def read_blocks(path):
    table = ngdata.read(path, COLUMNS[1:])
    vd = table.scale if table.scale_name == "vd" else table.column("vd")
    vgc = table.column("vgc")
    vout = table.column("outp") - table.column("outn")
    ilp = table.column("ilp")
    iln = table.column("iln")
    cf = table.column("cf")
    if not numpy.all(cf > 0):
        raise DataError(f"{path}: cf must be above 0 F")
    if numpy.max(cf) - numpy.min(cf) > 1e-6 * numpy.max(cf):
        raise DataError(f"{path}: cf varies from {numpy.min(cf):.6g} to {numpy.max(cf):.6g} F; it is one capacitor")

    # runs of equal vgc
    edges = numpy.flatnonzero(numpy.diff(vgc) != 0) + 1
    blocks = []
    for rows in numpy.split(numpy.arange(len(vgc)), edges):
        level = float(vgc[rows[0]])
        if any(block.vgc == level for block in blocks):
            raise DataError(f"{path}: vgc {level:g} V comes in two blocks")
        blocks.append(split_block(path, level, rows, vd[rows], vout[rows], ilp[rows], iln[rows]))
    if len(blocks) < 2:
        raise DataError(f"{path}: {len(blocks)} vgc block; need at least two to interpolate the gate level")
    if len({block.rising for block in blocks}) > 1:
        raise DataError(f"{path}: outp - outn rises with vd in some blocks and falls in others")
    blocks.sort(key=lambda block: block.vgc)
    return table, blocks, float(cf[0])


class Model:
    """Gate currents against gate common mode c and vout."""

    def __init__(self, blocks, cf):
        self.blocks = blocks
        self.cf = cf
        self.levels = numpy.array([block.vgc for block in blocks])
        self.low = max(block.vout[0] for block in blocks)
        self.high = min(block.vout[-1] for block in blocks)
        self.scale = max(float(numpy.max(numpy.abs(numpy.concatenate([block.ilp, block.iln]))))
                         for block in blocks)

    def at(self, c, vout):
        """(ilp, iln, vd) at c; linear in c, straight on past the outer blocks."""
        index = int(numpy.clip(numpy.searchsorted(self.levels, c) - 1, 0, len(self.levels) - 2))
        below, above = self.blocks[index], self.blocks[index + 1]
        t = (c - below.vgc) / (above.vgc - below.vgc)

        def mixed(name):
            return ((1 - t) * numpy.interp(vout, below.vout, getattr(below, name))
                    + t * numpy.interp(vout, above.vout, getattr(above, name)))

        return mixed("ilp"), mixed("iln"), mixed("vd")

    def residual(self, amplitude, point):
        """Period means of both gate currents, scaled."""
        v0, c = point
        ilp, iln, _ = self.at(c, v0 + amplitude * SINE)
        return numpy.array([numpy.mean(ilp), numpy.mean(iln)]) / self.scale

    def inside(self, amplitude, point):
        """Whether the outputs' swing and the gate common mode lie within the table."""
        v0, c = point
        swing = (v0 - amplitude >= self.low - TURN_SLACK_V and v0 + amplitude <= self.high + TURN_SLACK_V)
        return swing and self.levels[0] <= c <= self.levels[-1]

    def settle(self, amplitude, start):
        outcome = scipy.optimize.root(lambda point: self.residual(amplitude, point), start, method="hybr")
        error = float(numpy.max(numpy.abs(self.residual(amplitude, outcome.x))))
        return outcome.x, error


def no_signal_start(model):
    """Grid point nearest to ilp = iln = 0."""
    levels = model.levels
    candidates = numpy.concatenate([levels, (levels[1:] + levels[:-1]) / 2])
    outputs = numpy.linspace(model.low, model.high, 401)
    best, start = math.inf, None
    for c in candidates:
        ilp, iln, _ = model.at(c, outputs)
        size = numpy.maximum(numpy.abs(ilp), numpy.abs(iln))
        index = int(numpy.argmin(size))
        if size[index] < best:
            best, start = size[index], numpy.array([outputs[index], c])
    return start


def follow(model, done, amplitude, point, halvings=0):
    """Solution at amplitude from one at done; halve the step if it fails or leaves the table.

    Past the outer blocks the table is extrapolated, and a long step can land on a root
    there that the steady state never reaches.
    """
    solution, error = model.settle(amplitude, point)
    if error <= RESIDUAL_LIMIT and model.inside(amplitude, solution):
        return solution
    if halvings == MAX_HALVINGS:
        if error <= RESIDUAL_LIMIT:
            return solution
        raise DataError(
            f"no steady state at {2 * amplitude:.4g} Vpp: the gate currents do not average to zero "
            f"(left {error * model.scale:.3g} A of {model.scale:.3g} A)"
        )
    middle = (done + amplitude) / 2
    point = follow(model, done, middle, point, halvings + 1)
    return follow(model, middle, amplitude, point, halvings + 1)


def check_inside(model, amplitude, point, path):
    v0, c = point
    label = f"{2 * amplitude:.4g} Vpp" if amplitude > 0 else "no signal"
    if v0 - amplitude < model.low - TURN_SLACK_V or v0 + amplitude > model.high + TURN_SLACK_V:
        raise DataError(
            f"{path}: at {label} outp - outn runs {v0 - amplitude:.4g} .. {v0 + amplitude:.4g} V, "
            f"outside the table's {model.low:.4g} .. {model.high:.4g} V; widen the vd sweep"
        )
    if not model.levels[0] <= c <= model.levels[-1]:
        raise DataError(
            f"{path}: at {label} the gate common mode {c:.4g} V lies outside the vgc blocks "
            f"{model.levels[0]:.4g} .. {model.levels[-1]:.4g} V"
        )


class State:
    """Steady state at one amplitude."""

    def __init__(self, model, amplitude, point):
        self.amplitude = amplitude
        self.v0, self.c = point
        self.ilp, self.iln, vd = model.at(self.c, self.v0 + amplitude * SINE)
        self.gp = self.c + numpy.mean(vd) / 2
        self.gn = self.c - numpy.mean(vd) / 2

    def thd(self, cf, hz):
        """THD of the differential output (ratio)."""
        # peak phasors of the gate currents
        ilp = 2 * scipy.fft.rfft(self.ilp)[HARMONICS] / SAMPLES
        iln = 2 * scipy.fft.rfft(self.iln)[HARMONICS] / SAMPLES
        # gp's Cf feeds outn, gn's feeds outp
        out = (iln - ilp) / (1j * HARMONICS * 2 * math.pi * hz * cf)
        return max(math.sqrt(float(numpy.sum(numpy.abs(out) ** 2))) / self.amplitude, THD_FLOOR)


def frequency_label(hz):
    """1000 -> 1k, 100 -> 100, 1500 -> 1k5."""
    for scale, suffix in ((1e6, "meg"), (1e3, "k"), (1.0, "")):
        if hz >= scale:
            break
    text = f"{hz / scale:.6g}"
    if "e" in text:
        raise DataError(f"--freqs {hz:g} Hz has no short name")
    if "." in text:
        return text.replace(".", suffix or "p")
    return text + suffix


def check_arguments(arguments):
    numbers = [("--full", arguments.full)] + [("--amps", value) for value in arguments.amps]
    numbers += [("--freqs", value) for value in arguments.freqs]
    for name, value in numbers:
        if not (math.isfinite(value) and value > 0):
            raise DataError(f"{name} {value:g} must be a finite number above 0")
    if not (math.isfinite(arguments.offset_limit) and arguments.offset_limit >= 0):
        raise DataError("--offset-limit must be a finite number, 0 or more")
    labels = [frequency_label(hz) for hz in arguments.freqs]
    if len(set(labels)) != len(labels):
        raise DataError(f"--freqs name one figure twice: {', '.join(labels)}")
    return labels


def compute(arguments, report):
    labels = check_arguments(arguments)
    table, blocks, cf = read_blocks(arguments.table)
    report(table.describe())
    model = Model(blocks, cf)
    direction = "rises" if blocks[0].rising else "falls"
    report(
        f"{len(blocks)} vgc blocks {model.levels[0]:.4g} .. {model.levels[-1]:.4g} V, cf {cf * 1e12:.4g} pF; "
        f"outp - outn {direction} with vd and spans {model.low:.4g} .. {model.high:.4g} V in every block"
    )
    if model.scale <= 0:
        raise DataError(f"{arguments.table}: no gate current in the table")

    # peak amplitudes, V differential
    sweep = [vpp / 2 for vpp in arguments.amps]
    amplitudes = sorted(set(sweep) | {arguments.full})
    for amplitude in amplitudes:
        if 2 * amplitude >= model.high - model.low:
            raise DataError(
                f"{arguments.table}: {2 * amplitude:.4g} Vpp does not fit in the table's output range "
                f"{model.low:.4g} .. {model.high:.4g} V; widen the vd sweep"
            )

    # no signal
    point, error = model.settle(0.0, no_signal_start(model))
    if error > RESIDUAL_LIMIT:
        raise DataError(
            f"{arguments.table}: no DC point with both gate currents at zero "
            f"(left {error * model.scale:.3g} A of {model.scale:.3g} A)"
        )
    check_inside(model, 0.0, point, arguments.table)
    rest = State(model, 0.0, point)
    report(
        f"no signal: offset {1e3 * rest.v0:+.3f} mV, gp {rest.gp:.4f} V, gn {rest.gn:.4f} V"
    )

    # amplitudes upwards, each from the last
    states = {}
    done = 0.0
    for amplitude in amplitudes:
        point = follow(model, done, amplitude, point)
        check_inside(model, amplitude, point, arguments.table)
        states[amplitude] = State(model, amplitude, point)
        done = amplitude

    rows = []
    for amplitude in sweep:
        state = states[amplitude]
        thd_dbc = [20 * math.log10(state.thd(cf, hz)) for hz in arguments.freqs]
        shifts = [1e3 * (state.gp - rest.gp), 1e3 * (state.gn - rest.gn)]
        listing = ", ".join(f"{level:.2f} dBc at {hz:g} Hz" for level, hz in zip(thd_dbc, arguments.freqs))
        report(
            f"{2 * amplitude:.4g} Vpp: offset {1e3 * state.v0:+.3f} mV, gate shift gp {shifts[0]:+.3f} mV, "
            f"gn {shifts[1]:+.3f} mV; THD {listing}"
        )
        rows.append([2 * amplitude, 1e3 * state.v0, *shifts, *thd_dbc])

    full = states[arguments.full]
    shift_mv = 1e3 * max(abs(full.gp - rest.gp), abs(full.gn - rest.gn))
    offset_mv = 1e3 * full.v0
    offset_ok = int(abs(offset_mv) <= arguments.offset_limit)
    report(
        f"full scale {2 * arguments.full:.4g} Vpp: offset {offset_mv:+.3f} mV "
        f"({'within' if offset_ok else 'beyond'} {arguments.offset_limit:g} mV), gate shift {shift_mv:.3f} mV"
    )
    figures = [("offset0_mv", 1e3 * rest.v0), ("offset_mv", offset_mv), ("offset_ok", offset_ok),
               ("shift_mv", shift_mv)]
    for index, label in enumerate(labels):
        worst = max(row[4 + index] for row in rows)
        figures.append((f"thd{label}_dbc", worst))

    if arguments.write:
        names = ["vpp", "offset_mv", "shift_gp_mv", "shift_gn_mv"] + [f"thd{label}_dbc" for label in labels]
        text = " " + "".join(f"{name:<16}" for name in names) + "\n"
        text += "".join("".join(f"{value: .8e} " for value in row) + "\n" for row in rows)
        try:
            with open(arguments.write, "w", encoding="ascii") as handle:
                handle.write(text)
        except OSError as error:
            raise DataError(f"{arguments.write}: cannot write: {error.strerror}") from None
        report(f"wrote {len(rows)} amplitudes to {arguments.write}")
    return figures


def parser():
    result = argparse.ArgumentParser(
        description="Steady gate levels, output offset and leak THD under a sine, from the QFG DC fixture's table."
    )
    result.add_argument("--table", metavar="FILE", required=True, help="table: vd vgc outp outn ilp iln cf")
    result.add_argument("--full", type=float, default=0.6, help="full scale, V differential peak")
    result.add_argument("--amps", type=float, nargs="+", default=[0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2],
                        metavar="VPP", help="THD sweep, V differential peak to peak")
    result.add_argument("--freqs", type=float, nargs="+", default=[1000.0, 100.0], metavar="HZ",
                        help="THD frequencies, Hz")
    result.add_argument("--offset-limit", type=float, default=30.0, help="offset limit at full scale, mV")
    result.add_argument("--write", metavar="FILE", help="per-amplitude table for plotting")
    return result


def main(argv=None):
    return ngdata.run("quasistatic", compute, argv, parser())


if __name__ == "__main__":
    sys.exit(main())
