"""Model bench tests."""
import math
import os
import pathlib
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
MODEL_CASES = CASES / "model"
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(CASES))

import bench  # noqa: E402
import model_cases as case  # noqa: E402
import modelfit  # noqa: E402
import ngdata  # noqa: E402
import offset  # noqa: E402
from ngdata import DataError  # noqa: E402


def cases_file(name):
    return MODEL_CASES / name


# case files

def test_model_cases_are_current(tmp_path):
    subprocess.run([sys.executable, str(CASES / "model_cases.py"), "--dir", str(tmp_path)],
                   check=True, capture_output=True)
    written = sorted(path.name for path in tmp_path.iterdir())
    committed = sorted(path.name for path in MODEL_CASES.glob("*.dat"))
    assert written == committed
    for name in written:
        assert (tmp_path / name).read_text() == (MODEL_CASES / name).read_text(), name
        assert (tmp_path / name).stat().st_size < 8000, name


# garbled and missing input, every reader

READERS = {
    "ota_ac.dat": (modelfit.read_ac, ["vod", "vid", "igp", "vgp"]),
    "ota_dc.dat": (modelfit.read_sweep, ["outp", "outn"]),
    "slew_fall.dat": (modelfit.read_tran, ["vod"]),
    "leak_ac.dat": (modelfit.read_ac, ["ig"]),
    "network_ac.dat": (modelfit.read_ac, ["itop", "iin", "icm", "ifb"]),
    "closed_model.dat": (modelfit.read_ac, ["out", "in"]),
}


def garble(text, how):
    lines = text.splitlines(keepends=True)
    middle = len(lines) // 2
    fields = lines[middle].split()
    if how == "missing":
        return None
    if how == "no header":
        return "".join(lines[1:])
    if how == "header only":
        return lines[0]
    if how == "cut":
        return text[: len(text) - len(lines[-1]) // 2]
    if how == "column":
        names = lines[0].split()
        return " " + " ".join(names[:-1] + [names[-1] + "x"]) + "\n" + "".join(lines[1:])
    if how == "number":
        fields[1] = "1.2.3e-4"
    elif how == "nan":
        fields[1] = "nan"
    elif how == "short row":
        fields = fields[:-1]
    lines[middle] = " " + " ".join(fields) + "\n"
    return "".join(lines)


@pytest.mark.parametrize("how", ["missing", "no header", "header only", "cut", "column", "number", "nan",
                                 "short row"])
@pytest.mark.parametrize("name", READERS)
def test_bad_input_fails(name, how, tmp_path):
    reader, names = READERS[name]
    path = tmp_path / name
    text = garble(cases_file(name).read_text(), how)
    if text is not None:
        path.write_text(text)
    with pytest.raises(DataError):
        reader(path, names)


def test_readers_refuse_the_wrong_analysis():
    with pytest.raises(DataError, match="expected 'time'"):
        modelfit.read_tran(cases_file("ota_ac.dat"), ["vod"])
    with pytest.raises(DataError, match="DC sweep"):
        modelfit.read_sweep(cases_file("slew_fall.dat"), ["vod"])
    with pytest.raises(DataError, match="expected 'frequency'"):
        modelfit.read_ac(cases_file("slew_fall.dat"), ["vod"])


# OTA open loop

def ota_fit(table):
    return modelfit.fit_two_pole(table.scale, table.column("vod") / table.column("vid"), table.path)


def test_two_pole_fit_recovers_the_case():
    a0, gbw, p2, ugf, rms = ota_fit(modelfit.read_ac(cases_file("ota_ac.dat"), ["vod", "vid"]))
    assert a0 == pytest.approx(case.OTA_A0, rel=1e-3)
    assert gbw == pytest.approx(case.OTA_GBW_HZ, rel=1e-3)
    assert p2 == pytest.approx(case.OTA_P2_HZ, rel=1e-3)
    assert rms < 1e-3
    # unity gain falls below gbw because of p2: f^2 (1 + f^2 / p2^2) = gbw^2
    square = (-case.OTA_P2_HZ**2 + math.sqrt(case.OTA_P2_HZ**4 + 4 * case.OTA_P2_HZ**2 * case.OTA_GBW_HZ**2)) / 2
    assert math.sqrt(square) == pytest.approx(16.65e6, rel=1e-3)
    assert ugf == pytest.approx(math.sqrt(square), rel=0.01)


@pytest.mark.parametrize("gbw, p2", [(40e6, 25e6), (20e6, 50e6), (10e6, 40e6)])
def test_two_pole_fit_follows_each_parameter(gbw, p2):
    frequency = case.decade_sweep(10.0, 1e9, 20)
    response = case.two_pole(frequency, case.OTA_A0, gbw, p2)
    a0, fitted_gbw, fitted_p2, _, _ = modelfit.fit_two_pole(frequency, response)
    assert a0 == pytest.approx(case.OTA_A0, rel=1e-3)
    assert fitted_gbw == pytest.approx(gbw, rel=1e-3)
    assert fitted_p2 == pytest.approx(p2, rel=1e-3)


def test_two_pole_fit_with_a_right_half_plane_zero():
    # a shorted zero resistor: the fit stays, with a lower second pole
    frequency = case.decade_sweep(10.0, 1e9, 20)
    response = case.two_pole(frequency, case.OTA_A0, 20e6, 25e6) * (1 - 1j * frequency / 60e6)
    _, _, p2, _, _ = modelfit.fit_two_pole(frequency, response)
    assert p2 < 0.8 * 25e6


def test_two_pole_fit_inverted_fails():
    table = modelfit.read_ac(cases_file("ota_inverted.dat"), ["vod", "vid"])
    with pytest.raises(DataError, match="inverted"):
        ota_fit(table)


def test_two_pole_fit_without_unity_crossing_fails():
    frequency = case.decade_sweep(10.0, 1e6, 20)
    with pytest.raises(DataError, match="never crosses"):
        modelfit.fit_two_pole(frequency, case.two_pole(frequency, case.OTA_A0, 20e6, 25e6))


def test_two_pole_fit_of_a_four_pole_response_fails():
    frequency = case.decade_sweep(10.0, 1e9, 20)
    response = case.two_pole(frequency, case.OTA_A0, 20e6, 25e6) / (1 + 1j * frequency / 8e6) ** 2
    with pytest.raises(DataError, match="no two-pole fit"):
        modelfit.fit_two_pole(frequency, response)


def test_gate_capacitance():
    table = modelfit.read_ac(cases_file("ota_ac.dat"), ["igp", "vgp"])
    value = modelfit.gate_capacitance(table.scale, table.column("igp"), table.column("vgp"), 1e6)
    assert value == pytest.approx(case.OTA_GATE_F, rel=1e-3)
    with pytest.raises(DataError, match="not positive"):
        modelfit.gate_capacitance(table.scale, -table.column("igp"), table.column("vgp"), 1e6)


def test_swing_limits():
    table = modelfit.read_sweep(cases_file("ota_dc.dat"), ["outp", "outn"])
    high, low = modelfit.swing_limits(table.scale, table.column("outp"), table.column("outn"))
    expected_high, expected_low = case.swing_edges()
    assert expected_high == pytest.approx(1.047, abs=1e-3)
    assert high == pytest.approx(expected_high, abs=5e-3)
    assert low == pytest.approx(expected_low, abs=5e-3)


def test_swing_limits_refusals():
    table = modelfit.read_sweep(cases_file("ota_dc.dat"), ["outp", "outn"])
    vid, outp, outn = table.scale, table.column("outp"), table.column("outn")
    with pytest.raises(DataError, match="inverted"):
        modelfit.swing_limits(vid, outn, outp)
    narrow = numpy.abs(vid) <= 0.5e-3
    with pytest.raises(DataError, match="extend the sweep"):
        modelfit.swing_limits(vid[narrow], outp[narrow], outn[narrow])


# slew

@pytest.mark.parametrize("name", ["slew_fall.dat", "slew_rise.dat"])
def test_slew_rate_either_direction(name):
    table = modelfit.read_tran(cases_file(name), ["vod"])
    rate = modelfit.slew_rate(table.scale, table.column("vod"))
    assert rate == pytest.approx(case.SLEW_V_PER_S, rel=2e-3)


def test_slew_rate_doubles():
    time = numpy.linspace(0, 3e-6, 3001)
    values = case.slew_signal(time, rate=2 * case.SLEW_V_PER_S)
    assert modelfit.slew_rate(time, values) == pytest.approx(2 * case.SLEW_V_PER_S, rel=2e-3)


def test_slew_rate_without_a_step_fails():
    time = numpy.linspace(0, 3e-6, 301)
    with pytest.raises(DataError, match="too small"):
        modelfit.slew_rate(time, 0.6 + 1e-3 * numpy.sin(1e7 * time))


# leak

def test_leak_conductance():
    table = modelfit.read_ac(cases_file("leak_ac.dat"), ["ig"])
    assert modelfit.leak_conductance(table.scale, table.column("ig")) == pytest.approx(case.LEAK_S, rel=1e-6)


def test_leak_conductance_refusals():
    table = modelfit.read_ac(cases_file("leak_ac.dat"), ["ig"])
    with pytest.raises(DataError, match="sign"):
        modelfit.leak_conductance(table.scale, -table.column("ig"))
    coupled = table.column("ig") - 2j * math.pi * table.scale * 10e-12
    with pytest.raises(DataError, match="not resistive"):
        modelfit.leak_conductance(table.scale, coupled)
    with pytest.raises(DataError, match="outside the sweep"):
        modelfit.leak_conductance(table.scale, table.column("ig"), at_hz=1e3)


# gate network

NETWORK_COLUMNS = ["itop", "iin", "icm", "ifb"]


def network(table, code):
    columns = [table.column(name) for name in NETWORK_COLUMNS]
    return modelfit.network_capacitances(table.scale, *columns, code)


def test_network_capacitances():
    table = modelfit.read_ac(cases_file("network_ac.dat"), NETWORK_COLUMNS)
    unit, parasitic = network(table, case.NETWORK_CODE)
    assert unit == pytest.approx(case.NETWORK_UNIT_F, rel=1e-6)
    # the series switch lowers the bank's current by 0.02 % at 100 kHz
    assert parasitic == pytest.approx(case.NETWORK_PARASITIC_F, abs=3e-15)
    resistance = modelfit.switch_resistance(table.scale, table.column("iin"), case.NETWORK_CODE)
    assert resistance == pytest.approx(case.NETWORK_SWITCH_OHM, rel=1e-6)


@pytest.mark.parametrize("code", [0, 1, 2])
def test_network_other_codes(code):
    frequency = case.decade_sweep(1e4, 1e7, 10)
    _, top, into_input, into_vcm, into_feedback = case.network_columns(frequency, code)
    unit, parasitic = modelfit.network_capacitances(frequency, top, into_input, into_vcm, into_feedback, code)
    assert unit == pytest.approx(case.NETWORK_UNIT_F, rel=1e-6)
    assert parasitic == pytest.approx(case.NETWORK_PARASITIC_F, abs=3e-15)
    assert modelfit.switch_resistance(frequency, into_input, code) == pytest.approx(case.NETWORK_SWITCH_OHM,
                                                                                   rel=1e-6)


def test_network_wrong_code_fails():
    table = modelfit.read_ac(cases_file("network_ac.dat"), NETWORK_COLUMNS)
    with pytest.raises(DataError, match="units on input"):
        network(table, 2)


def test_wire_load():
    text = (ROOT / "spice" / "tahr_gain.sp").read_text()
    assert modelfit.wire_load(text, "tahr_gain_core", "gp") == pytest.approx(20e-15)
    assert modelfit.wire_load(text, "tahr_gain_core", "outp") == pytest.approx(40e-15)
    with pytest.raises(DataError, match="no cparasitic"):
        modelfit.wire_load(text, "tahr_gain", "gp")
    with pytest.raises(DataError, match="no cparasitic"):
        modelfit.wire_load(text, "tahr_gain_core", "inp")


@pytest.mark.parametrize("text, value", [("20f", 20e-15), ("1.5p", 1.5e-12), ("2e-15", 2e-15), ("3", 3.0)])
def test_spice_number(text, value):
    assert modelfit.spice_number(text) == pytest.approx(value)


def test_spice_number_refuses():
    with pytest.raises(DataError):
        modelfit.spice_number("20 fF")


# comparison

def closed(name):
    return modelfit.read_ac(cases_file(name), ["out", "in"])


def test_magnitude_error_in_band():
    error, at_hz, signed = modelfit.magnitude_error(closed("closed_model.dat"), closed("closed_transistors.dat"))
    assert error == pytest.approx(case.CLOSED_BUMP_DB, abs=2e-3)
    assert at_hz == pytest.approx(case.CLOSED_BUMP_HZ, rel=0.15)
    assert signed > 0


def test_magnitude_error_either_order():
    error, _, signed = modelfit.magnitude_error(closed("closed_transistors.dat"), closed("closed_model.dat"))
    assert error == pytest.approx(case.CLOSED_BUMP_DB, abs=2e-3)
    assert signed < 0


def test_magnitude_error_outside_band_counts_when_asked():
    error, _, _ = modelfit.magnitude_error(closed("closed_model.dat"), closed("closed_transistors.dat"),
                                           band=(1.0, 1e7))
    assert error == pytest.approx(max(abs(value) for value in case.CLOSED_OUTSIDE_DB), abs=1e-6)


def test_magnitude_error_refusals():
    with pytest.raises(DataError, match="same frequency points"):
        modelfit.magnitude_error(closed("closed_shifted.dat"), closed("closed_transistors.dat"))
    with pytest.raises(DataError, match="does not cover"):
        modelfit.magnitude_error(closed("closed_model.dat"), closed("closed_transistors.dat"), band=(0.01, 1e6))


def test_offset_from_operating_point():
    _, outp, outn = offset.operating_point(cases_file("op_offset.dat"), "outp", "outn")
    assert (outp - outn) * 1e3 == pytest.approx(2.1, abs=1e-9)


# bench

def bench_command(environment):
    keep = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, "model/bench.py"], cwd=ROOT, capture_output=True, text=True,
                          timeout=60, env=dict(keep, **environment))


def test_bench_outside_signoff_fails():
    result = bench_command({})
    assert result.returncode != 0
    assert result.stdout.strip() == ""
    assert "not run by signoff" in result.stderr


def test_bench_wrong_code_fails(tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    result = bench_command({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                            "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_CORNER": "tt",
                            "SIGNOFF_VDD": "1.2", "SIGNOFF_CODE": "5"})
    assert result.returncode != 0
    assert result.stdout.strip() == ""
    assert "not a gain code" in result.stderr


def test_simulation_error_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\nx1 a 0 nosuchcell\nr1 a 0 1k\n.control\nop\n.endc\n.end\n")
    with pytest.raises(bench.RunError, match="broken.sp failed"):
        bench.simulate(deck)


def test_deck_has_includes_and_parameters(tmp_path):
    deck = bench.write_deck("network", tmp_path, ["/h.spice", "/c.spice"], {"code": 1})
    lines = deck.read_text().splitlines()
    assert lines[0] == "* tahr-gain model: gate network capacitances"
    assert lines[1:3] == ['.include "/h.spice"', '.include "/c.spice"']
    assert lines[-2:] == [".param code=1", ".end"]


# the model's own equations

MODEL = {"cu": 1e-12, "cp": 0.2e-12, "ron": 2e3, "gleak": 2 * math.pi * 1e-12 * 10.0, "a0": 1000.0,
         "gbw": 20e6, "fp2": 40e6, "sr": 10e6, "vos": 5e-3, "headroom_high": 0.15, "headroom_low": 0.15}


@pytest.fixture(scope="module")
def model_run(tmp_path_factory):
    """The model in the closed-loop fixture at codes 0 and 3."""
    folder = tmp_path_factory.mktemp("model")
    bench.compile_model(folder)
    (folder / "model.lib").write_text("* test parameters\n" + bench.model_card(MODEL))
    header = folder / "header.spice"
    header.write_text("* test header\n.param vdd=1.2\n.temp 27\n")
    results = {}
    for code in (0, 3):
        run = folder / f"code{code}"
        run.mkdir()
        for name in ("tahr_gain.osdi", "model.lib"):
            (run / name).write_bytes((folder / name).read_bytes())
        bench.simulate(bench.write_deck("closed_loop", run, [header], {"code": code}))
        results[code] = modelfit.read_ac(run / "model_ac.dat", ["out", "in"])
        _, outp, outn = offset.operating_point(run / "model_op.dat", "outp", "outn")
        results["offset", code] = outp - outn
    return results


@pytest.mark.parametrize("code", [0, 3])
def test_model_midband_gain(model_run, code):
    beta = MODEL["cu"] / (9 * MODEL["cu"] + MODEL["cp"])
    expected = 20 * math.log10(2**code / (1 + 1 / (MODEL["a0"] * beta)))
    table = model_run[code]
    response = table.column("out") / table.column("in")
    at = numpy.argmin(numpy.abs(table.scale - 1e3))
    assert 20 * math.log10(abs(response[at])) == pytest.approx(expected, abs=0.01)
    # in phase, not inverted
    assert abs(numpy.angle(response[at], deg=True)) < 5


def test_model_high_pass_corner(model_run):
    table = model_run[3]
    response = numpy.abs(table.column("out") / table.column("in"))
    reference = response[numpy.argmin(numpy.abs(table.scale - 1e3))]
    at = numpy.argmin(numpy.abs(table.scale - 10.0))
    # the leak's corner of 10 Hz, lowered by the gate's capacitance over the loop gain
    loop = (1 + MODEL["a0"]) * MODEL["cu"]
    corner = 10.0 * loop / (loop + 8 * MODEL["cu"] + MODEL["cp"])
    expected = -10 * math.log10(1 + (corner / table.scale[at]) ** 2)
    assert expected == pytest.approx(-2.97, abs=0.01)
    assert 20 * math.log10(response[at] / reference) == pytest.approx(expected, abs=0.01)


def test_model_offset(model_run):
    for code in (0, 3):
        assert model_run["offset", code] == pytest.approx(MODEL["vos"], rel=0.01)


def test_model_bandwidth_follows_gbw(model_run):
    table = model_run[3]
    response = numpy.abs(table.column("out") / table.column("in"))
    reference = response[numpy.argmin(numpy.abs(table.scale - 1e3))]
    beta = MODEL["cu"] / (9 * MODEL["cu"] + MODEL["cp"])
    # closed loop near gbw * beta: well above at 100 kHz, well below at 10 MHz
    assert response[numpy.argmin(numpy.abs(table.scale - 1e5))] / reference > 0.99
    assert response[numpy.argmin(numpy.abs(table.scale - 10 * MODEL["gbw"] * beta))] / reference < 0.2
