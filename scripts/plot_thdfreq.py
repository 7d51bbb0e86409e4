#!/usr/bin/env python3
"""THD against frequency and amplitude: model and transistors."""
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
import modelfit  # noqa: E402
import thd  # noqa: E402
from ngdata import DataError  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402


CODE = 2
VCM_V = 0.6
FULL_VPP = 1.2
FREQUENCIES_HZ = (20, 50, 100, 200, 500, 1e3, 2e3, 5e3, 10e3, 20e3, 50e3, 100e3)
AMPLITUDE_VPP = (0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2)
AMPLITUDE_HZ = (100, 1e3)
THD12_HZ = 10e3

# record: whole periods sampled evenly, time step a quarter of the sample period
SAMPLES_PER_PERIOD = 64
RECORD_PERIODS = 4
STEPS_PER_SAMPLE = 4
# settling after the start at the quasi-static gate level: three leak time constants,
# within these bounds
SETTLE_TAUS = 3
SETTLE_PERIODS = (8, 400)
# gate level left to move, drift over the record times tau over the record
SETTLED_V = 0.5e-3

PARAMETERS = ("cu", "isat_gate", "vslope_gate", "isat_out", "vtrans", "slope_gate", "slope_out", "ig", "gig", "vocm",
              "acm", "vos")


def progress(text):
    print(f"thdfreq: {text}", flush=True)


def model_parameters(path):
    """Parameters from the model bench's model.lib."""
    if not path.is_file():
        raise DataError(f"{path}: no model card; run the model bench first")
    card = " ".join(line for line in path.read_text().splitlines() if not line.startswith("*"))
    values = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", card))
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise DataError(f"{path}: no {', '.join(missing)} on the model card")
    return {name: float(values[name]) for name in PARAMETERS}


def netlist_kind(folder):
    """'schematic' or 'ota and qfg_leak extracted', from a signoff run's cells.spice."""
    path = folder / "cells.spice"
    if not path.is_file():
        raise DataError(f"{path}: no cells.spice; is {folder} a corner folder of a signoff run?")
    extracted = re.findall(r"^\*\s*(\w+), extracted\b", path.read_text(errors="replace"), re.MULTILINE)
    return " and ".join(sorted(extracted)) + " extracted" if extracted else "schematic"


def figure_from_log(folder, name):
    """name = value as a post script or command printed it, in any log of the run folder."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)
    found = []
    for path in sorted(folder.rglob("*.log")):
        found += [float(value) for value in pattern.findall(path.read_text(errors="replace"))]
    if len(found) != 1:
        raise DataError(f"{folder}: {len(found)} lines '{name} = ...' in its logs, expected one")
    return found[0]


def read_qstatic(path):
    """Per-amplitude quasi-static table of the model bench: {key: column}."""
    if not path.is_file():
        raise DataError(f"{path}: no quasi-static table; run the model bench at the corner first")
    table = modelfit.read_amplitudes(path)
    return {"vpp": table.scale, "offset": table.column("offset_mv"),
            "shift": (table.column("shift_gp_mv") + table.column("shift_gn_mv")) / 2,
            "thd_1k": table.column("thd1k_dbc"), "thd_100": table.column("thd100_dbc")}


def quasi_static(parameters, amplitude, frequency):
    return modelfit.quasi_static(amplitude, parameters["isat_gate"], parameters["vslope_gate"],
                                 parameters["isat_out"], parameters["vtrans"], parameters["ig"],
                                 parameters["cu"], frequency, gig=parameters["gig"], vocm=parameters["vocm"],
                                 acm=parameters["acm"], slope_gate=parameters["slope_gate"],
                                 slope_out=parameters["slope_out"])


def point(folder, parameters, frequency, vpp):
    """(THD in dBc, gate shift in V, offset in V, gate level left to move in V) of the
    model in steady state under a sine of vpp differential out at 12 dB."""
    amplitude = vpp / 4
    shift, _ = quasi_static(parameters, amplitude, frequency)
    period = 1 / frequency
    saturation = (parameters["isat_gate"] * math.exp(shift / parameters["vslope_gate"])
                  + parameters["isat_out"]) / 2
    tau = math.pi * amplitude * parameters["cu"] / (2 * saturation)
    settle = min(max(SETTLE_PERIODS[0], math.ceil(SETTLE_TAUS * tau / period)), SETTLE_PERIODS[1])
    step = period / SAMPLES_PER_PERIOD / STEPS_PER_SAMPLE
    start = settle * period
    stop = start + RECORD_PERIODS * period
    # saved from one period before the record
    bench.simulate(bench.write_deck("thdfreq", folder, [folder / "corner.spice"], {
        "code": CODE, "vpp": vpp, "freq": frequency, "gate": f"{VCM_V + shift:.9g}", "vos": f"{parameters['vos']:.9g}",
        "step": f"{step:.6g}", "settle": f"{start - period:.9g}", "stop": f"{stop:.9g}"}))
    table = modelfit.read_tran(folder / "thdfreq.dat", ["out", "gp", "gn"])
    count = SAMPLES_PER_PERIOD * RECORD_PERIODS
    instants = start + numpy.arange(count) * period / SAMPLES_PER_PERIOD
    samples = thd.sample(table.scale, table.column("out"), instants, table.path)
    distortion, fundamental, _ = thd.distortion(samples, RECORD_PERIODS)
    if abs(2 * fundamental - vpp) > 0.05 * vpp:
        raise DataError(f"{table.path}: {2 * fundamental:.4g} Vpp out for {vpp:g} Vpp asked")

    # gate means over the first and last recorded period
    means = []
    for first in (start, stop - period):
        gates = [thd.sample(table.scale, table.column(name), first + numpy.arange(SAMPLES_PER_PERIOD)
                            * period / SAMPLES_PER_PERIOD, table.path) for name in ("gp", "gn")]
        means.append(numpy.mean(gates))
    left = abs(means[1] - means[0]) * tau / ((RECORD_PERIODS - 1) * period)
    offset = float(numpy.mean(samples))
    return distortion, means[1] - VCM_V, offset, left


def model_curves(arguments, parameters):
    folder = arguments.out.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("tahr_gain.osdi", "model.lib"):
        source = arguments.run / name
        if not source.is_file():
            raise DataError(f"{source}: missing; run the model bench first")
        shutil.copyfile(source, folder / name)
    lines = [line for line in (arguments.run / "header.spice").read_text().splitlines()
             if re.match(r"\.(temp|param vdd)\b", line, re.IGNORECASE)]
    if len(lines) != 2:
        raise DataError(f"{arguments.run / 'header.spice'}: no .temp and .param vdd lines")
    (folder / "corner.spice").write_text("* corner of the model bench run\n" + "\n".join(lines) + "\n")

    rest, _ = quasi_static(parameters, 0.0, 1e3)
    progress(f"model gates without signal {1e3 * rest:+.3f} mV from vcm (quasi-static)")
    results = {}
    runs = [(hz, FULL_VPP) for hz in FREQUENCIES_HZ]
    runs += [(hz, vpp) for hz in AMPLITUDE_HZ for vpp in AMPLITUDE_VPP if (hz, vpp) not in runs]
    worst_left = 0.0
    for index, (hz, vpp) in enumerate(runs, 1):
        distortion, shift, offset, left = point(folder, parameters, hz, vpp)
        worst_left = max(worst_left, left)
        results[hz, vpp] = (distortion, shift - rest, offset)
        progress(f"[{index}/{len(runs)}] {hz:g} Hz, {vpp:g} Vpp: THD {distortion:.2f} dBc, gate shift "
                 f"{1e3 * (shift - rest):+.3f} mV, offset {1e3 * offset:+.3f} mV, "
                 f"gates still to move {1e3 * left:.4f} mV")
        if left > SETTLED_V:
            raise DataError(f"{hz:g} Hz, {vpp:g} Vpp: the gates would move another {1e3 * left:.3f} mV; "
                            f"not settled (limit {1e3 * SETTLED_V:g} mV)")
    progress(f"every point settled: the gates would move at most {1e3 * worst_left:.4f} mV more")
    return results


def plot(arguments, results, qstatic, thd12, kinds):
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(9, 4), dpi=90)
    left.semilogx(FREQUENCIES_HZ, [results[hz, FULL_VPP][0] for hz in FREQUENCIES_HZ], "-o", color="C0",
                  markersize=3, label="model, transient")
    full = numpy.flatnonzero(numpy.isclose(qstatic["transistors"]["vpp"], FULL_VPP))
    if len(full) != 1:
        raise DataError(f"no {FULL_VPP:g} Vpp row in the transistors' quasi-static table")
    row = full[0]
    left.semilogx([100, 1e3], [qstatic["transistors"]["thd_100"][row], qstatic["transistors"]["thd_1k"][row]],
                  "s", color="C1", markerfacecolor="none", label="transistors, quasi-static")
    left.semilogx([THD12_HZ], [thd12], "D", color="C3", markerfacecolor="none", label="transistors, thd12")
    left.set_xlabel("frequency (Hz)")
    left.set_ylabel("THD (dBc)")
    left.set_title(f"{FULL_VPP:g} Vpp differential out", fontsize=9)
    for hz, color in zip(AMPLITUDE_HZ, ("C0", "C2")):
        right.plot(AMPLITUDE_VPP, [results[hz, vpp][0] for vpp in AMPLITUDE_VPP], "-o", color=color,
                   markersize=3, label=f"model, transient, {hz:g} Hz")
        column = "thd_100" if hz == 100 else "thd_1k"
        right.plot(qstatic["transistors"]["vpp"], qstatic["transistors"][column], "s", color=color,
                   markerfacecolor="none", label=f"transistors, quasi-static, {hz:g} Hz")
    right.set_xlabel("output (Vpp differential)")
    right.set_ylabel("THD (dBc)")
    right.set_title("against amplitude", fontsize=9)
    for axes in (left, right):
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=7)
    figure.suptitle(f"THD with the leak settled: model and thd12 benches at {arguments.corner}, {arguments.name}\n"
                    f"model at {CODE * 6} dB from the block runs and transistors quasi-static at 18 dB, "
                    f"{kinds['model']}; thd12 at 12 dB, {kinds['thd12']}", fontsize=8)
    figure.tight_layout()
    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.png)
    size = arguments.png.stat().st_size
    progress(f"wrote {arguments.png}, {size / 1000:.0f} kB")
    if size > 100e3:
        raise DataError(f"{arguments.png} is {size / 1000:.0f} kB; keep it under 100 kB")


def compare(results, qstatic, thd12):
    """Model transients against both quasi-static tables of the bench run, printed."""
    worst = 0.0
    for index, vpp in enumerate(qstatic["transistors"]["vpp"]):
        for hz, column in zip(AMPLITUDE_HZ, ("thd_100", "thd_1k")):
            model = results[hz, round(float(vpp), 6)][0]
            transistors = qstatic["transistors"][column][index]
            worst = max(worst, abs(model - transistors))
            progress(f"{vpp:g} Vpp, {hz:g} Hz: THD model transient {model:.2f}, model quasi-static "
                     f"{qstatic['model'][column][index]:.2f}, transistors quasi-static {transistors:.2f} dBc")
    progress(f"model transient against transistors, worst over the amplitudes at 100 Hz and 1 kHz: {worst:.2f} dB")
    progress(f"10 kHz, {FULL_VPP:g} Vpp: model {results[THD12_HZ, FULL_VPP][0]:.2f} dBc at {CODE * 6} dB, "
             f"transistors (thd12) {thd12:.2f} dBc")


def main(argv=None):
    parser = argparse.ArgumentParser(description="THD against frequency and amplitude, model and transistors.")
    parser.add_argument("--run", type=pathlib.Path, required=True, help="model bench run folder at the corner")
    parser.add_argument("--thd12", type=pathlib.Path, required=True, help="thd12 run folder at the corner")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "thdfreq" / "model", help="work folder")
    parser.add_argument("--png", type=pathlib.Path, required=True)
    parser.add_argument("--name", default="this run", help="name of the run for the title")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args(argv)
    try:
        # inputs first, so a missing one fails before the model runs
        qstatic = {source: read_qstatic(arguments.run / f"qs_amps_{source}.dat")
                   for source in ("transistors", "model")}
        thd12 = figure_from_log(arguments.thd12, "thd_dbc")
        kinds = {"model": netlist_kind(arguments.run), "thd12": netlist_kind(arguments.thd12)}
        parameters = model_parameters(arguments.run / "model.lib")
        progress(f"model parameters and quasi-static tables from {arguments.run}; thd12 {thd12:.2f} dBc")
        results = model_curves(arguments, parameters)
        compare(results, qstatic, thd12)
        plot(arguments, results, qstatic, thd12, kinds)
    except (DataError, bench.RunError) as error:
        print(f"thdfreq: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
