#!/usr/bin/env python3
"""tahr-gain model bench."""
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))

import modelfit  # noqa: E402
import ngdata  # noqa: E402
import offset  # noqa: E402
import quasistatic  # noqa: E402
from ngdata import DataError  # noqa: E402


SIMULATION_LIMIT_S = 300
OTA_GATE_HZ = 1e6
LEAK_HZ = 1.0
VCM_V = 0.6
LEAK_GATES_V = (VCM_V, VCM_V - modelfit.LEAK_GATE_STEP_V, VCM_V + modelfit.LEAK_GATE_STEP_V)
OVERLOAD_S = (100e-6, 150.1e-6)
GATE_LEVELS_V = (-0.05, 0.0)
# outputs apart in the gate run; a gate level 1 mV off at a0 near 1500 rails them
GATE_BALANCE_V = 0.1
# of the output common mode against the gates' common mode
ACM_MAX = 0.5

# Model against transistors under a sustained sine, both in the quasi-static fixture of
# bench/qstatic.sp; the rows after the model bench in signoff/tahr_gain.toml hold the
# tolerances:
#   THD 1 dB: the corners spread the leak THD by 4.5 dB (tt to fast_hot), so the model's
#     curve stays on its own corner; 1 dB is 12 % of a harmonic.
#   gate shift 1 mV: moves the gate-side saturation current by 3 to 4 % (vslope_gate 26 to
#     32 mV), 0.3 dB of THD, inside the THD tolerance.
#   offset under signal 0.1 mV, worst of two runs: as built, where both sides read a few
#     microvolts at tt, and with PLANTED_V at the OTA input of both. At 1.2 Vpp the output
#     offset is about five times the input offset, so 0.1 mV on 1 mV planted holds the
#     model's offset gain to 2 %, 0.6 mV at the 30 mV limit of qfg_offset_signal.

# Planted input offset, a stimulus of this bench only
# The gate holds of bench/qstatic.sp cannot carry it: they drive the node that both the OTA
# and the leak stacks see, so a step there only relabels the sweep. The transistors get
# -PLANTED_V in series with the OTA's gn input devices in a copy of this run's netlist (gn
# rather than gp, so that a copy with a source on gp already takes it too), the model
# vos + PLANTED_V; both then cross PLANTED_V lower in vd, which is checked.
PLANTED_V = 1e-3
PLANTED_SLACK_V = 20e-6
PLANTED_FOLDER = "planted"
MOS_MODEL = re.compile(r"sg13_(lv|hv)_[np]mos$", re.IGNORECASE)

# ngspice only warns about a parameter that a model does not have
LOG_PROBLEM = re.compile(
    r"^\s*error|simulation interrupted|timestep too small|no simulations run|singular matrix"
    r"|unable to find definition|unknown (model|subckt|device)|could not find|no such file"
    r"|unrecognized parameter|unknown parameter",
    re.IGNORECASE,
)


class RunError(Exception):
    """A simulation or a tool that failed."""


def progress(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RunError(f"not run by signoff: {', '.join(missing)} unset")
    text = os.environ.get("SIGNOFF_CODE") or "3"
    try:
        code = float(text)
    except ValueError:
        raise RunError(f"SIGNOFF_CODE {text!r} is not a number") from None
    if code not in (0, 1, 2, 3):
        raise RunError(f"SIGNOFF_CODE {text!r} is not a gain code 0..3")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise RunError(f"SIGNOFF_VDD {os.environ['SIGNOFF_VDD']!r} is not a number") from None
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not pathlib.Path(os.environ[name]).is_file():
            raise RunError(f"{name} {os.environ[name]} is not a file")
    return folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], int(code), vdd


def compile_model(folder):
    source = ROOT / "model" / "tahr_gain.va"
    target = folder / "tahr_gain.osdi"
    progress(f"compiling {source.relative_to(ROOT)}")
    try:
        result = subprocess.run(["openvaf", str(source), "-o", str(target)],
                                capture_output=True, text=True, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise RunError(f"openvaf: {error}") from None
    (folder / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.is_file():
        raise RunError(f"openvaf failed; see {folder / 'openvaf.log'}")


def write_deck(name, folder, includes, parameters, source=None):
    """Deck of model/NAME.sp, or of source, with the includes after its title and the
    parameters before .end, as signoff builds a bench deck."""
    source = source or ROOT / "model" / f"{name}.sp"
    lines = source.read_text().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise RunError(f"{source.relative_to(ROOT)} does not end with .end")
    head = [lines[0]] + [f'.include "{path}"' for path in includes]
    tail = [f".param {key}={value}" for key, value in parameters.items()] + [".end"]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(head + lines[1:-1] + tail) + "\n")
    return deck


def simulate(deck):
    """Run ngspice on a deck in its folder; fail on its exit code or an error in its log.
    ngspice reads $ROOT in an .include from the environment."""
    log = deck.with_suffix(".log")
    started = time.monotonic()
    progress(f"running {deck.name}")
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=SIMULATION_LIMIT_S,
                                    env=dict(os.environ, ROOT=str(ROOT)))
    except OSError as error:
        raise RunError(f"ngspice: {error}") from None
    except subprocess.TimeoutExpired:
        raise RunError(f"{deck.name}: ngspice ran over {SIMULATION_LIMIT_S} s") from None
    problems = [line.strip() for line in log.read_text(errors="replace").splitlines() if LOG_PROBLEM.search(line)]
    if result.returncode != 0 or problems:
        detail = problems[0] if problems else f"exit code {result.returncode}"
        raise RunError(f"{deck.name} failed: {detail} (log {log})")
    progress(f"{deck.name} done in {time.monotonic() - started:.1f} s")


def model_card(parameters):
    body = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    return f".model tahr_gain_model tahr_gain {body}\n"


def planted_netlist(text, volts):
    """The netlist with volts planted at the OTA input, as -volts in series with the gates of
    its devices on gn: (text, devices moved)."""
    lines = text.splitlines()
    result, inside, found, moved, mirror = [], False, 0, 0, 0
    for line in lines:
        fields = line.split()
        lower = [field.lower() for field in fields]
        if lower[:2] == [".subckt", "ota"]:
            if lower[2:4] != ["gp", "gn"]:
                raise RunError(f"subckt ota has pins {' '.join(fields[2:])}; expected gp gn first")
            inside, found = True, found + 1
            result += [line, f"VPLANT gn_plant gn dc {-volts:.9g}"]
            continue
        if inside and lower[:1] == [".ends"]:
            inside = False
        if inside and len(fields) > 5 and lower[0][0] in "xm" and MOS_MODEL.match(lower[5]):
            if lower[2] == "gn":
                fields[2] = "gn_plant"
                line = " ".join(fields)
                moved += 1
            elif lower[2] == "gp":
                mirror += 1
        result.append(line)
    if found != 1:
        raise RunError(f"netlist holds {found} subckt ota; expected one")
    # no gp device: the gp side already sits behind a source of its own
    if moved == 0 or mirror not in (0, moved):
        raise RunError(f"OTA has {moved} devices gated by gn and {mirror} by gp; expected a matched pair")
    return "\n".join(result) + "\n", moved


def crossing(path):
    """vd where outp - outn crosses zero in the block nearest vcm."""
    _, blocks, _ = quasistatic.read_blocks(path)
    block = min(blocks, key=lambda block: abs(block.vgc - VCM_V))
    return float(numpy.interp(0.0, block.vout, block.vd))


def quasi_static(source, label, raw, amplitudes):
    """Figures of measure/quasistatic.py on one table, its per-amplitude table read back."""
    arguments = quasistatic.parser().parse_args(["--table", str(raw), "--write", str(amplitudes)])
    figures = dict(quasistatic.compute(arguments, lambda text: progress(f"{label}: {text}")))
    return figures, modelfit.read_amplitudes(amplitudes)


def run(folder, header, netlist, code, vdd):
    transistors = [header, netlist]
    code_parameter = {"code": code}
    corner = os.environ["SIGNOFF_CORNER"]
    progress(f"corner {corner}, code {code}, run folder {folder}")
    compile_model(folder)

    # offset, closed loop in reset phase B
    simulate(write_deck("offset", folder, transistors, code_parameter))
    _, outp, outn = offset.operating_point(folder / "offset_op.dat", "outp", "outn")
    vos = outp - outn
    figure("offset_mv", vos * 1e3)

    # OTA open loop
    simulate(write_deck("ota", folder, transistors, {"vos": vos}))
    table = modelfit.read_ac(folder / "ota_ac.dat", ["vod", "vid", "igp", "vgp"])
    a0, gbw, fp2, ugf, rms = modelfit.fit_two_pole(table.scale, table.column("vod") / table.column("vid"),
                                                   table.path)
    progress(f"two-pole fit: unity gain at {ugf / 1e6:.3f} MHz, rms log error {rms:.4f}")
    figure("a0_db", 20 * math.log10(a0))
    figure("gbw_mhz", gbw / 1e6)
    figure("p2_mhz", fp2 / 1e6)
    c_gate = modelfit.gate_capacitance(table.scale, table.column("igp"), table.column("vgp"), OTA_GATE_HZ,
                                       table.path)
    progress(f"OTA gate {c_gate * 1e15:.2f} fF at {OTA_GATE_HZ / 1e6:g} MHz")
    table = modelfit.read_sweep(folder / "ota_dc.dat", ["outp", "outn"])
    vout_high, vout_low = modelfit.swing_limits(table.scale, table.column("outp"), table.column("outn"),
                                                table.path)
    figure("vout_high_v", vout_high)
    figure("vout_low_v", vout_low)
    table = ngdata.read(folder / "ota_gate.dat", ["ipair"])
    if table.points != len(GATE_LEVELS_V) or not numpy.allclose(table.scale, GATE_LEVELS_V, atol=1e-9):
        raise RunError(f"{table.path}: gate levels {table.scale} V, expected {GATE_LEVELS_V}")
    ipair, gpair = modelfit.gate_slope(GATE_LEVELS_V, table.column("ipair"), table.path)
    progress(f"input pair's gate current {ipair * 1e12:.4f} pA at vcm, {gpair * 1e12:.4f} pS with the common mode")

    # slew
    simulate(write_deck("slew", folder, transistors, {}))
    table = modelfit.read_tran(folder / "slew.dat", ["vod"])
    slew = modelfit.slew_rate(table.scale, table.column("vod"), table.path)
    figure("slew_v_per_us", slew / 1e6)

    # leak stack
    simulate(write_deck("leak", folder, transistors, {}))
    table = modelfit.read_ac(folder / "leak_ac.dat", ["ig"])
    gleak = modelfit.leak_conductance(table.scale, table.column("ig"), LEAK_HZ, table.path)
    figure("gleak_ns", gleak * 1e9)
    table = modelfit.read_sweep(folder / "leak_iv.dat", ["imid", "ilow", "ihigh"])
    currents = [table.column(name) for name in ("imid", "ilow", "ihigh")]
    isat_gate, vslope_gate, isat_out = modelfit.leak_saturation(table.scale, *currents, VCM_V, path=table.path)
    slope_gate, slope_out, vtrans = modelfit.leak_slopes(table.scale, currents[0], VCM_V, isat_gate, vslope_gate,
                                                         isat_out, gleak, path=table.path)
    fit = modelfit.leak_fit_error(table.scale, currents, LEAK_GATES_V, VCM_V, isat_gate, vslope_gate, isat_out,
                                  vtrans, slope_gate, slope_out)
    figure("isat_gate_pa", isat_gate * 1e12)
    figure("vslope_gate_mv", vslope_gate * 1e3)
    figure("isat_out_pa", isat_out * 1e12)
    figure("vtrans_mv", vtrans * 1e3)
    figure("slope_gate_pct_per_v", slope_gate * 100)
    figure("slope_out_pct_per_v", slope_out * 100)
    figure("leak_fit_pct", 100 * fit)

    # gate network
    simulate(write_deck("network", folder, transistors, code_parameter))
    table = modelfit.read_ac(folder / "network_ac.dat", ["itop", "iin", "icm", "ifb"])
    cu, c_network = modelfit.network_capacitances(
        table.scale, table.column("itop"), table.column("iin"), table.column("icm"), table.column("ifb"),
        code, path=table.path)
    ron = modelfit.switch_resistance(table.scale, table.column("iin"), code, path=table.path)
    c_wire = modelfit.wire_load((ROOT / "spice" / "tahr_gain.sp").read_text(), "tahr_gain_core", "gp")
    progress(f"gate node: network {c_network * 1e15:.2f} fF, OTA {c_gate * 1e15:.2f} fF, "
             f"wire {c_wire * 1e15:.2f} fF")
    cp = c_network + c_gate + c_wire
    figure("cu_pf", cu * 1e12)
    figure("cp_ff", cp * 1e15)
    figure("ron_kohm", ron / 1e3)

    # gate current, whole amplifier with its gates held 50 mV below vcm and at vcm
    simulate(write_deck("gate", folder, transistors, {"code": code, "vos": vos}))
    table = ngdata.read(folder / "gate_op.dat", ["pinp", "pinn", "stackp", "stackn", "outp", "outn", "vcm"])
    if table.points != len(GATE_LEVELS_V) or not numpy.allclose(table.scale, GATE_LEVELS_V, atol=1e-9):
        raise RunError(f"{table.path}: gate levels {table.scale} V, expected {GATE_LEVELS_V}")
    apart = numpy.max(numpy.abs(table.column("outp") - table.column("outn")))
    if apart > GATE_BALANCE_V:
        raise RunError(f"{table.path}: outputs {1e3 * apart:.1f} mV apart with the gates held vos apart; "
                       f"not at balance (limit {1e3 * GATE_BALANCE_V:g} mV)")
    currents = []
    for index, level in enumerate(GATE_LEVELS_V):
        sides = [modelfit.gate_current(float(table.column(f"pin{side}")[index]),
                                       float(table.column(f"stack{side}")[index]), table.path) for side in "pn"]
        progress(f"gate current at vcm {1e3 * level:+.0f} mV: gp {sides[0] * 1e12:.4f} pA, "
                 f"gn {sides[1] * 1e12:.4f} pA")
        currents.append(sum(sides) / 2)
    ig, gig = modelfit.gate_slope(GATE_LEVELS_V, currents, table.path)
    gdm = gig - gpair
    figure("ig_pa", ig * 1e12)
    figure("gig_ps", gig * 1e12)
    figure("gdm_ps", gdm * 1e12)

    # output common mode against vcm at the same two gate levels, the CMFB's error
    common = (table.column("outp") + table.column("outn")) / 2 - table.column("vcm")
    vocm, acm = modelfit.gate_slope(GATE_LEVELS_V, common, table.path, limit=ACM_MAX)
    figure("vocm_mv", vocm * 1e3)
    figure("acm_mv_per_v", acm * 1e3)

    # transistors in the closed-loop fixture
    simulate(write_deck("transistors", folder, transistors, code_parameter))
    measured = modelfit.read_ac(folder / "transistors_ac.dat", ["out", "in"])

    # model in the same fixture
    parameters = {
        "cu": cu, "cp": cp, "ron": ron,
        "isat_gate": isat_gate, "vslope_gate": vslope_gate, "isat_out": isat_out, "vtrans": vtrans,
        "slope_gate": slope_gate, "slope_out": slope_out, "vsat": modelfit.LEAK_SWING_V,
        "ig": ig, "gig": gig, "gdm": gdm,
        "a0": a0, "gbw": gbw, "fp2": fp2, "sr": slew, "vos": vos, "vocm": vocm, "acm": acm,
        "headroom_high": vdd - vout_high, "headroom_low": vout_low,
    }
    (folder / "model.lib").write_text(
        f"* tahr-gain model parameters at {corner}, written by model/bench.py from this run's block runs\n"
        + model_card(parameters))
    simulate(write_deck("closed_loop", folder, [header], {"code": code, "vos": vos}))
    model = modelfit.read_ac(folder / "model_ac.dat", ["out", "in"])
    error, at_hz, signed = modelfit.magnitude_error(model, measured)
    progress(f"largest difference {signed:+.4f} dB at {at_hz:.4g} Hz, code {code}")
    figure("err_db", error)

    # under a sustained sine, quasi-static: transistors, then the model
    tables = {}
    for source, name, deck, includes, deck_parameters in (
            ("transistors", "qs_transistors", ROOT / "bench" / "qstatic.sp", transistors, {}),
            ("model", "qstatic", None, [header], {"cf": f"{cu:.9g}"})):
        simulate(write_deck(name, folder, includes, deck_parameters, deck))
        raw = folder / ("qs.dat" if source == "transistors" else "qs_model.dat")
        figures, tables[source] = quasi_static(source, source, raw, folder / f"qs_amps_{source}.dat")
        for label, value in figures.items():
            figure(f"qs_{label}_{source}", value)
    offset_err, shift_err, thd_err, at_vpp, at_name = modelfit.amplitude_errors(tables["model"],
                                                                                tables["transistors"])
    progress(f"model less transistors, worst over {tables['model'].points} amplitudes: offset "
             f"{offset_err:+.4f} mV, gate shift {shift_err:+.4f} mV, THD {thd_err:+.3f} dB "
             f"({at_name} at {at_vpp:g} Vpp)")

    # again with an input offset planted in both
    planted = folder / PLANTED_FOLDER
    planted.mkdir(exist_ok=True)
    text, moved = planted_netlist(pathlib.Path(netlist).read_text(), PLANTED_V)
    (planted / "cells_planted.spice").write_text(text)
    progress(f"planted {1e3 * PLANTED_V:g} mV at the OTA input: {moved} devices on gn moved behind it")
    (planted / "model.lib").write_text(
        f"* tahr-gain model parameters at {corner}, vos with {1e3 * PLANTED_V:g} mV planted\n"
        + model_card(dict(parameters, vos=vos + PLANTED_V)))
    shutil.copyfile(folder / "tahr_gain.osdi", planted / "tahr_gain.osdi")
    planted_tables = {}
    for source, name, deck, includes, deck_parameters in (
            ("transistors", "qs_transistors", ROOT / "bench" / "qstatic.sp",
             [header, planted / "cells_planted.spice"], {}),
            ("model", "qstatic", None, [header], {"cf": f"{cu:.9g}"})):
        simulate(write_deck(name, planted, includes, deck_parameters, deck))
        raw = planted / ("qs.dat" if source == "transistors" else "qs_model.dat")
        shift = crossing(raw) - crossing(folder / raw.name)
        progress(f"{source}, planted: outputs cross {1e3 * shift:+.4f} mV away in vd")
        if abs(shift + PLANTED_V) > PLANTED_SLACK_V:
            raise RunError(f"{raw}: the planted {1e3 * PLANTED_V:g} mV moved the crossing {1e3 * shift:+.4f} mV; "
                           f"expected {-1e3 * PLANTED_V:+g} mV within {1e6 * PLANTED_SLACK_V:g} uV")
        figures, planted_tables[source] = quasi_static(source, f"{source}, planted", raw,
                                                       planted / f"qs_amps_{source}.dat")
        for label in ("offset0_mv", "offset_mv"):
            figure(f"qs_planted_{label}_{source}", figures[label])
    planted_err = modelfit.amplitude_errors(planted_tables["model"], planted_tables["transistors"])[0]
    progress(f"planted, model less transistors, worst over the amplitudes: offset {planted_err:+.4f} mV")
    figure("qs_offset_nominal_err_mv", abs(offset_err))
    figure("qs_offset_planted_err_mv", abs(planted_err))
    figure("qs_offset_err_mv", max(abs(offset_err), abs(planted_err)))
    figure("qs_shift_err_mv", abs(shift_err))
    figure("qs_thd_err_db", abs(thd_err))

    # overload at code 3, transistors and model
    recovery = {}
    for name, includes, parameters in (("overload_transistors", transistors, {"code": 3}),
                                       ("overload", [header], {"code": 3, "vos": vos})):
        simulate(write_deck(name, folder, includes, parameters))
        source = "transistors" if name.endswith("transistors") else "model"
        table = modelfit.read_tran(folder / f"overload_{source}.dat", ["outp", "outn"])
        recovery[source] = modelfit.overload_recovery(table.scale, table.column("outp"), table.column("outn"),
                                                      *OVERLOAD_S, path=table.path)
        progress(f"overload, {source}: recovers in {recovery[source][0] * 1e6:.3f} us, "
                 f"outp - outn moved {recovery[source][1] * 1e3:+.3f} mV")
    figure("recover_transistors_us", recovery["transistors"][0] * 1e6)
    figure("recover_model_us", recovery["model"][0] * 1e6)
    figure("recover_err_us", abs(recovery["model"][0] - recovery["transistors"][0]) * 1e6)
    figure("overload_shift_transistors_mv", recovery["transistors"][1] * 1e3)
    figure("overload_shift_model_mv", recovery["model"][1] * 1e3)


def main():
    started = time.monotonic()
    try:
        run(*environment())
    except (RunError, DataError) as error:
        progress(f"error: {error}")
        return 1
    progress(f"finished in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
