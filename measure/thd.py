#!/usr/bin/env python3
"""THD through the ADC sampling model."""
import argparse
import math
import sys

import numpy
import scipy.fft

import ngdata
from ngdata import DataError


HARMONICS = range(2, 10)
COHERENCE_LIMIT = 1e-6


def sample(time, values, instants, path="input"):
    """Linear interpolation of the waveform at the sample instants."""
    # rounding slack at the ends of the run
    slack = 1e-6 * (instants[1] - instants[0])
    if instants[0] < time[0] - slack or instants[-1] > time[-1] + slack:
        raise DataError(
            f"{path}: samples {instants[0]:g} .. {instants[-1]:g} s reach outside "
            f"the run {time[0]:g} .. {time[-1]:g} s"
        )
    return numpy.interp(instants, time, values)


def folded_bin(harmonic, fundamental, count):
    """FFT bin of a harmonic after aliasing into 0 .. count/2."""
    index = (harmonic * fundamental) % count
    return min(index, count - index)


def amplitude(spectrum, index, count):
    # one-sided peak amplitude; DC and Nyquist are not doubled
    if index == 0 or 2 * index == count:
        return abs(spectrum[index]) / count
    return 2.0 * abs(spectrum[index]) / count


def distortion(samples, cycles):
    """(THD in dBc, fundamental peak amplitude) of a coherent record."""
    count = len(samples)
    spectrum = scipy.fft.rfft(samples - numpy.mean(samples))
    fundamental = amplitude(spectrum, cycles, count)
    if fundamental <= 0:
        raise DataError("no fundamental in the record")

    # refuse a record whose tone is not the test tone
    total = sum(amplitude(spectrum, index, count) ** 2 for index in range(1, len(spectrum)))
    if not fundamental**2 > total / 2:
        raise DataError(
            f"the tone in bin {cycles} holds {100 * fundamental**2 / total:.3g}% of the AC "
            f"power; no test tone at this frequency"
        )
    bins = {}
    for harmonic in HARMONICS:
        index = folded_bin(harmonic, cycles, count)
        if index == cycles:
            raise DataError(f"harmonic {harmonic} folds onto the fundamental; change the record")
        if index == 0:
            raise DataError(f"harmonic {harmonic} folds onto DC; change the record")
        # harmonics folding onto one bin are counted once
        bins.setdefault(index, []).append(harmonic)
    power = sum(amplitude(spectrum, index, count) ** 2 for index in bins)
    if power <= 0:
        raise DataError("harmonic power is exactly zero")
    return 10.0 * math.log10(power / fundamental**2), fundamental, bins


def record_cycles(freq, fs, count):
    """Whole cycles in the record, or fail."""
    cycles_exact = freq * count / fs
    cycles = round(cycles_exact)
    if abs(cycles_exact - cycles) > COHERENCE_LIMIT:
        raise DataError(
            f"record is not coherent: {freq:g} Hz * {count} / {fs:g} Hz = "
            f"{cycles_exact:.9g} cycles, not a whole number"
        )
    if not 0 < 2 * cycles < count:
        raise DataError(f"{cycles} cycles in {count} samples: the test tone is not below fs/2")
    return cycles


def compute(arguments, report):
    if arguments.fs <= 0 or arguments.freq <= 0:
        raise DataError("--fs and --freq must be above 0")
    if arguments.count < 8:
        raise DataError("--count must be at least 8")
    cycles = record_cycles(arguments.freq, arguments.fs, arguments.count)
    table = ngdata.read(arguments.tran, [arguments.out])
    ngdata.require_scale(table, "time")
    report(table.describe())
    instants = arguments.first + numpy.arange(arguments.count) / arguments.fs
    samples = sample(table.scale, table.column(arguments.out), instants, table.path)
    # steps that bracket the record, not only those inside it
    time = table.scale
    low = max(int(numpy.searchsorted(time, instants[0], "right")) - 1, 0)
    high = min(int(numpy.searchsorted(time, instants[-1], "left")), len(time) - 1)
    step = float(numpy.max(numpy.diff(time[low:high + 1]))) if high > low else 0.0
    report(
        f"{arguments.count} samples at {arguments.fs:g} Hz from {instants[0]:g} s, "
        f"{cycles} cycles, longest time step {step:.3g} s"
    )
    if step * arguments.fs > 1.0 + 1e-6:
        raise DataError(
            f"{table.path}: time step {step:.3g} s is longer than the sample period "
            f"{1 / arguments.fs:.3g} s; samples would be interpolated, not simulated"
        )
    thd, fundamental, bins = distortion(samples, cycles)
    listing = ", ".join(f"bin {index}: h{'+h'.join(map(str, harmonics))}" for index, harmonics in bins.items())
    report(f"fundamental bin {cycles}; {listing}")
    report(f"THD {thd:.2f} dBc, fundamental {2 * fundamental:.6g} Vpp")
    return [("thd_dbc", thd), ("fund_vpp", 2.0 * fundamental)]


def parser():
    result = argparse.ArgumentParser(
        description="THD (harmonics 2..9, folded) of the output sampled at t_first + k/fs."
    )
    result.add_argument("--tran", metavar="FILE", required=True, help=".tran wrdata file")
    result.add_argument("--freq", type=float, required=True, help="test tone, Hz")
    result.add_argument("--fs", type=float, default=1e6, help="sample rate, Hz")
    result.add_argument("--first", type=float, required=True, help="first sample instant, s")
    result.add_argument("--count", type=int, required=True, help="samples in the record")
    result.add_argument("--out", default="out", help="output column")
    return result


def main(argv=None):
    return ngdata.run("thd", compute, argv, parser())


if __name__ == "__main__":
    sys.exit(main())
