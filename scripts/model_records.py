#!/usr/bin/env python3
"""Model records: step, amplitude sweep and closed-loop plots."""
import argparse
import math
import pathlib
import re
import shutil
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import gain  # noqa: E402
import modelfit  # noqa: E402
import thd  # noqa: E402
from ngdata import DataError  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402


CODES = (0, 1, 2, 3)
STEP_V = 1.0
STEP_AT_S = 3e-6
SWEEP_VPP = (0.01, 0.02, 0.05, 0.1, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6, 1.8, 2.0, 2.2, 2.4)
SWEEP_HZ = 10e3
SWEEP_FS_HZ = 1e6
SWEEP_FIRST_S = 100e-6
SWEEP_COUNT = 200


def progress(text):
    print(f"records: {text}", flush=True)


def corner_header(run, folder):
    """Supply and temperature of the run's corner, without the kit's models."""
    lines = [line for line in (run / "header.spice").read_text().splitlines()
             if re.match(r"\.(temp|param vdd)\b", line, re.IGNORECASE)]
    if len(lines) != 2:
        raise DataError(f"{run / 'header.spice'}: no .temp and .param vdd lines")
    header = folder / "corner.spice"
    header.write_text("* corner of the model bench run\n" + "\n".join(lines) + "\n")
    return header


def prepare(run, out):
    """Run folder for the records, with the model and its parameters from the bench run."""
    for name in ("tahr_gain.osdi", "model.lib", "header.spice"):
        if not (run / name).is_file():
            raise DataError(f"{run}: no {name}; run the model bench first")
    out.mkdir(parents=True, exist_ok=True)
    for name in ("tahr_gain.osdi", "model.lib"):
        shutil.copyfile(run / name, out / name)
    progress(f"parameters from {run / 'model.lib'}")
    return corner_header(run, out)


def simulate(name, folder, header, parameters):
    bench.simulate(bench.write_deck(name, folder, [header], parameters))


def step(arguments):
    out = arguments.out / "step"
    header = prepare(arguments.run, out)
    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    for code in CODES:
        folder = out / f"code{code}"
        folder.mkdir(exist_ok=True)
        for name in ("tahr_gain.osdi", "model.lib"):
            shutil.copyfile(out / name, folder / name)
        simulate("step", folder, header, {"code": code, "step": STEP_V})
        table = modelfit.read_tran(folder / "step.dat", ["out", "in"])
        recorded = table.scale >= STEP_AT_S - 0.2e-6
        time = table.scale[recorded]
        values = table.column("out")[recorded]
        rate = modelfit.slew_rate(time, values, table.path)
        progress(f"code {code}: from {values[0]:+.4f} V to {values[-1]:+.4f} V, "
                 f"20 to 80 % slope {rate / 1e6:.2f} V/us")
        axes.plot(time * 1e6, values, label=f"code {code}, {gain.nominal_db(code):.0f} dB")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("outp - outn (V)")
    axes.set_xlim(2.8, 4.0)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title(f"Model, {STEP_V:g} V output step, parameters from the model bench at tt", fontsize=9)
    save(figure, arguments.png)


def sweep_point(folder, header, code, vpp):
    simulate("sweep", folder, header, {"code": code, "vpp": vpp})
    table = modelfit.read_tran(folder / "sweep.dat", ["out", "in"])
    first = SWEEP_FIRST_S
    last = first + SWEEP_COUNT / SWEEP_FS_HZ
    measured, _, _ = gain.window_gain_db(table, SWEEP_HZ, first, last)
    cycles = thd.record_cycles(SWEEP_HZ, SWEEP_FS_HZ, SWEEP_COUNT)
    instants = first + numpy.arange(SWEEP_COUNT) / SWEEP_FS_HZ
    samples = thd.sample(table.scale, table.column("out"), instants, table.path)
    distortion, fundamental, _ = thd.distortion(samples, cycles)
    return measured - gain.nominal_db(code), distortion, 2 * fundamental


def sweep(arguments):
    out = arguments.out / "sweep"
    header = prepare(arguments.run, out)
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    for code in CODES:
        folder = out / f"code{code}"
        folder.mkdir(exist_ok=True)
        for name in ("tahr_gain.osdi", "model.lib"):
            shutil.copyfile(out / name, folder / name)
        points = []
        for vpp in SWEEP_VPP:
            error, distortion, swing = sweep_point(folder, header, code, vpp)
            progress(f"code {code}, {vpp:g} Vpp: {swing:.4f} Vpp out, gain error {error:+.4f} dB, "
                     f"THD {distortion:.1f} dBc")
            points.append((vpp, error, distortion))
        vpp, errors, distortions = numpy.array(points).T
        label = f"code {code}, {gain.nominal_db(code):.0f} dB"
        top.semilogx(vpp, errors, marker=".", label=label)
        bottom.semilogx(vpp, distortions, marker=".", label=label)
    top.set_ylabel("gain error (dB)")
    bottom.set_ylabel("THD (dBc)")
    bottom.set_xlabel("output, nominal (Vpp differential)")
    for axes in (top, bottom):
        axes.axvline(1.2, color="grey", linewidth=0.8, linestyle="--")
        axes.grid(True, which="both", alpha=0.3)
    top.legend(fontsize=8)
    top.set_title("Model, 10 kHz, parameters from the model bench at tt", fontsize=9)
    save(figure, arguments.png)


def bode(arguments):
    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    found = {}
    for folder in sorted(arguments.runs.glob("tt_code_*")):
        match = re.fullmatch(r"tt_code_(\d+)(\.0)?", folder.name)
        if not match:
            raise DataError(f"{folder}: not a run folder of one code")
        found[int(match.group(1))] = folder
    if sorted(found) != list(CODES):
        raise DataError(f"{arguments.runs}: runs for codes {sorted(found)}, expected {list(CODES)}")
    for code, folder in sorted(found.items()):
        transistors = modelfit.read_ac(folder / "transistors_ac.dat", ["out", "in"])
        model = modelfit.read_ac(folder / "model_ac.dat", ["out", "in"])
        error, at_hz, _ = modelfit.magnitude_error(model, transistors)
        progress(f"code {code}: largest difference {error:.4f} dB at {at_hz:.4g} Hz")
        for table, style, source in ((transistors, "-", "transistors"), (model, "--", "model")):
            response = gain.transfer(table, "out", "in")
            axes.semilogx(table.scale, 20 * numpy.log10(numpy.abs(response)), style, linewidth=1.2,
                          color=f"C{code}", label=f"code {code}, {source}")
    axes.set_xlim(1, 1e8)
    axes.set_ylim(-40, 25)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    axes.set_title("Closed loop at tt, model bench runs: transistors with ota and qfg_leak extracted\n"
                   "(solid), model with parameters from the same run (dashed)", fontsize=9)
    save(figure, arguments.png)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    size = path.stat().st_size
    progress(f"wrote {path}, {size / 1000:.0f} kB")
    if size > 100e3:
        raise DataError(f"{path} is {size / 1000:.0f} kB; keep it under 100 kB")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model records at typical.")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("step", "sweep"):
        command = commands.add_parser(name)
        command.add_argument("--run", type=pathlib.Path, required=True, help="model bench run folder at tt")
        command.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "records", help="work folder")
        command.add_argument("--png", type=pathlib.Path, required=True)
    command = commands.add_parser("bode")
    command.add_argument("--runs", type=pathlib.Path, required=True, help="folder of the per-code runs")
    command.add_argument("--png", type=pathlib.Path, required=True)
    arguments = parser.parse_args(argv)
    try:
        {"step": step, "sweep": sweep, "bode": bode}[arguments.command](arguments)
    except (DataError, bench.RunError) as error:
        print(f"records: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
