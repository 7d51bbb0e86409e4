#!/usr/bin/env python3
"""tahr-gain model bench."""
import math
import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))

import modelfit  # noqa: E402
import offset  # noqa: E402
from ngdata import DataError  # noqa: E402


SIMULATION_LIMIT_S = 300
OTA_GATE_HZ = 1e6
LEAK_HZ = 1.0
LOG_PROBLEM = re.compile(
    r"^\s*error|simulation interrupted|timestep too small|no simulations run|singular matrix"
    r"|unable to find definition|unknown (model|subckt|device)|could not find|no such file",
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


def write_deck(name, folder, includes, parameters):
    """Deck of model/NAME.sp with the includes after its title and the parameters
    before .end, as signoff builds a bench deck."""
    lines = (ROOT / "model" / f"{name}.sp").read_text().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise RunError(f"model/{name}.sp does not end with .end")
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


def run(folder, header, netlist, code, vdd):
    transistors = [header, netlist]
    code_parameter = {"code": code}
    corner = os.environ["SIGNOFF_CORNER"]
    progress(f"corner {corner}, code {code}, run folder {folder}")
    compile_model(folder)

    # OTA open loop
    simulate(write_deck("ota", folder, transistors, {}))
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

    # slew
    simulate(write_deck("slew", folder, transistors, {}))
    table = modelfit.read_tran(folder / "slew.dat", ["vod"])
    slew = modelfit.slew_rate(table.scale, table.column("vod"), table.path)
    figure("slew_v_per_us", slew / 1e6)

    # leak
    simulate(write_deck("leak", folder, transistors, {}))
    table = modelfit.read_ac(folder / "leak_ac.dat", ["ig"])
    gleak = modelfit.leak_conductance(table.scale, table.column("ig"), LEAK_HZ, table.path)
    figure("gleak_ns", gleak * 1e9)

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

    # transistors in the closed-loop fixture
    simulate(write_deck("transistors", folder, transistors, code_parameter))
    _, outp, outn = offset.operating_point(folder / "transistors_op.dat", "outp", "outn")
    vos = outp - outn
    figure("offset_mv", vos * 1e3)
    measured = modelfit.read_ac(folder / "transistors_ac.dat", ["out", "in"])

    # model in the same fixture
    parameters = {
        "cu": cu, "cp": cp, "ron": ron, "gleak": gleak, "a0": a0, "gbw": gbw, "fp2": fp2, "sr": slew, "vos": vos,
        "headroom_high": vdd - vout_high, "headroom_low": vout_low,
    }
    (folder / "model.lib").write_text(
        f"* tahr-gain model parameters at {corner}, written by model/bench.py from this run's block runs\n"
        + model_card(parameters))
    simulate(write_deck("closed_loop", folder, [header], code_parameter))
    model = modelfit.read_ac(folder / "model_ac.dat", ["out", "in"])
    error, at_hz, signed = modelfit.magnitude_error(model, measured)
    progress(f"largest difference {signed:+.4f} dB at {at_hz:.4g} Hz, code {code}")
    figure("err_db", error)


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
