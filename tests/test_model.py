"""Model bench tests."""
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy
import pytest
import scipy.optimize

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
    "leak_iv.dat": (modelfit.read_sweep, ["imid", "ilow", "ihigh"]),
    "overload_model.dat": (modelfit.read_tran, ["outp", "outn"]),
    "qs_amps_model.dat": (lambda path, names: modelfit.read_amplitudes(path), None),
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


LEAK_COLUMNS = ["imid", "ilow", "ihigh"]


def leak_iv():
    table = modelfit.read_sweep(cases_file("leak_iv.dat"), LEAK_COLUMNS)
    return table.scale, [table.column(name) for name in LEAK_COLUMNS]


def test_stack_current_limits_and_slope():
    isat_gate, vslope, isat_out, vtrans = 3e-12, 0.026, 9e-12, 0.026
    for gate in (-0.05, 0.0, 0.05):
        isg = isat_gate * math.exp(gate / vslope)
        assert modelfit.stack_current(gate, gate - 1.0, isat_gate, vslope, isat_out, vtrans) == pytest.approx(isg)
        assert modelfit.stack_current(gate, gate + 1.0, isat_gate, vslope, isat_out, vtrans) == pytest.approx(
            -isat_out)
        assert modelfit.stack_current(gate, gate, isat_gate, vslope, isat_out, vtrans) == 0
        slope = modelfit.stack_current(gate, gate - 1e-6, isat_gate, vslope, isat_out, vtrans) / 1e-6
        assert slope == pytest.approx(isg * isat_out / ((isg + isat_out) * vtrans), rel=1e-5)


def test_stack_current_with_the_gate_far_below():
    # the current toward the gate stays near isat_out and rises with the gate
    gates = numpy.linspace(-1.0, 0.0, 101)
    current = modelfit.stack_current(gates, 0.3, 3e-12, 0.026, 9e-12, 0.026)
    assert numpy.all(numpy.isfinite(current))
    assert numpy.all(numpy.diff(current) > -1e-24) and current[-1] > current[0]
    assert current[0] == pytest.approx(-9e-12, rel=1e-3)


def test_leak_saturation_recovers_the_case():
    vo, currents = leak_iv()
    isat_gate, vslope, isat_out = modelfit.leak_saturation(vo, *currents, case.LEAK_VCM_V)
    assert isat_gate == pytest.approx(case.LEAK_ISAT_GATE_A, rel=1e-4)
    assert vslope == pytest.approx(case.LEAK_VSLOPE_V, rel=1e-4)
    assert isat_out == pytest.approx(case.LEAK_ISAT_OUT_A, rel=1e-4)
    vtrans = modelfit.leak_transition(isat_gate, isat_out, case.LEAK_S)
    assert vtrans == pytest.approx(case.LEAK_VTRANS_V, rel=1e-4)
    fit = modelfit.leak_fit_error(vo, currents, case.LEAK_GATES_V, case.LEAK_VCM_V, isat_gate, vslope, isat_out,
                                  vtrans)
    # the case is the exact series form, which the model meets where vslope equals vtrans
    assert fit < 1e-3


def test_leak_fit_error_sees_a_wrong_transition():
    vo, currents = leak_iv()
    fit = modelfit.leak_fit_error(vo, currents, case.LEAK_GATES_V, case.LEAK_VCM_V, case.LEAK_ISAT_GATE_A,
                                  case.LEAK_VSLOPE_V, case.LEAK_ISAT_OUT_A, 2 * case.LEAK_VTRANS_V)
    assert fit > 0.05


def test_leak_slopes_recover_a_known_stack():
    # saturation currents that rise 4 % and 9 % per volt past 0.3 V, vtrans 30 mV
    print("leak slopes: a stack with slopes of 0.04 and 0.09 per volt")
    vo = numpy.linspace(0.1, 1.1, 101)
    isat_gate, vslope, isat_out, vtrans, slope_gate, slope_out = 6.8e-12, 0.026, 6.9e-12, 0.03, 0.04, 0.09
    currents = [modelfit.stack_current(gate - 0.6, vo - 0.6, isat_gate, vslope, isat_out, vtrans, slope_gate,
                                       slope_out) for gate in case.LEAK_GATES_V]
    isg0, iso0 = isat_gate * (1 - slope_gate * 0.3), isat_out * (1 - slope_out * 0.3)
    conductance = isg0 * iso0 / ((isg0 + iso0) * vtrans)
    fitted = modelfit.leak_saturation(vo, *currents, 0.6)
    found = modelfit.leak_slopes(vo, currents[0], 0.6, *fitted, conductance)
    # the gate-side pair's own slope moves the fitted vslope by 0.1 %, and the slopes by 2 %
    assert found == pytest.approx((slope_gate, slope_out, vtrans), rel=0.02)
    flat = modelfit.leak_slopes(vo, modelfit.stack_current(0.0, vo - 0.6, isat_gate, vslope, isat_out, vtrans),
                                0.6, isat_gate, vslope, isat_out,
                                isat_gate * isat_out / ((isat_gate + isat_out) * vtrans))
    assert flat == pytest.approx((0.0, 0.0, vtrans), abs=1e-6)
    with pytest.raises(DataError, match="outside"):
        modelfit.leak_slopes(vo, 2 * currents[0], 0.6, *fitted, conductance)


def test_leak_saturation_refusals():
    vo, (imid, ilow, ihigh) = leak_iv()
    with pytest.raises(DataError, match="does not cover"):
        modelfit.leak_saturation(vo[5:], imid[5:], ilow[5:], ihigh[5:], case.LEAK_VCM_V)
    with pytest.raises(DataError, match="not positive"):
        modelfit.leak_saturation(vo, -imid, -ilow, -ihigh, case.LEAK_VCM_V)
    with pytest.raises(DataError, match="does not rise with the gate"):
        modelfit.leak_saturation(vo, imid, ihigh, ilow, case.LEAK_VCM_V)


def test_gate_current():
    # the source supplies 2.17 pA into the gate, the stack brings 0.08 pA: the gate draws 2.25 pA
    assert modelfit.gate_current(-2.17e-12, 0.08e-12) == pytest.approx(2.25e-12)
    with pytest.raises(DataError, match="no leak"):
        modelfit.gate_current(-2e-9, 0.0)


def test_gate_slope():
    # 1.91 pA at 50 mV below vcm, 2.25 pA at vcm: 6.8 pS
    assert modelfit.gate_slope((-0.05, 0.0), (1.91e-12, 2.25e-12)) == pytest.approx((2.25e-12, 6.8e-12))
    assert modelfit.gate_slope((0.0, 0.05), (2.25e-12, 2.59e-12)) == pytest.approx((2.25e-12, 6.8e-12))
    # the output common mode, with its own limit
    assert modelfit.gate_slope((-0.05, 0.0), (-3.7e-3, 0.6e-3), limit=0.5) == pytest.approx((0.6e-3, 0.086))


def test_gate_slope_refusals():
    with pytest.raises(DataError, match="needs two"):
        modelfit.gate_slope((-0.05, 0.0, 0.05), (1e-12, 2e-12, 3e-12))
    with pytest.raises(DataError, match="no gate level at vcm"):
        modelfit.gate_slope((-0.05, -0.02), (1e-12, 2e-12))
    with pytest.raises(DataError, match="too close"):
        modelfit.gate_slope((-0.0005, 0.0), (1e-12, 2e-12))
    with pytest.raises(DataError, match="beyond"):
        modelfit.gate_slope((-0.05, 0.0), (0.0, 1e-9))


# model against transistors under a sine

def test_amplitude_errors():
    model = modelfit.read_amplitudes(cases_file("qs_amps_model.dat"))
    transistors = modelfit.read_amplitudes(cases_file("qs_amps_transistors.dat"))
    offset_err, shift_err, thd_err, vpp, name = modelfit.amplitude_errors(model, transistors)
    assert offset_err == pytest.approx(case.QS_OFFSET_ERR_MV, abs=1e-9)
    assert shift_err == pytest.approx(case.QS_SHIFT_ERR_MV, abs=1e-9)
    assert thd_err == pytest.approx(case.QS_THD_ERR_DB, abs=1e-9)
    assert (vpp, name) == (0.3, "thd100_dbc")
    # the other way round, the same sizes with the other sign
    assert modelfit.amplitude_errors(transistors, model)[:3] == pytest.approx((-offset_err, -shift_err, -thd_err))


def test_amplitude_errors_on_other_amplitudes_fail(tmp_path):
    text = cases_file("qs_amps_model.dat").read_text().replace(" 6.00000000e-01", " 6.50000000e-01", 1)
    (tmp_path / "moved.dat").write_text(text)
    model = modelfit.read_amplitudes(tmp_path / "moved.dat")
    transistors = modelfit.read_amplitudes(cases_file("qs_amps_transistors.dat"))
    with pytest.raises(DataError, match="same amplitudes"):
        modelfit.amplitude_errors(model, transistors)


# quasi-static gate under a sine

def square_wave_thd_db(isat, amplitude, cf, frequency):
    ratio = sum((4 * isat / (h * math.pi) / (2 * math.pi * h * frequency * cf * amplitude)) ** 2
                for h in (3, 5, 7, 9))
    return 10 * math.log10(ratio)


@pytest.mark.parametrize("ig", [0.0, 1e-12, -2e-12])
def test_quasi_static_square_wave(ig):
    # a sharp stack, 0.1 mV a decade: a square wave that stays near half duty, whose
    # gate-side level the gate shift sets so that the mean carries ig
    isat, amplitude, cf, frequency, sharp = 5e-12, 0.3, 1e-12, 100.0, 1e-4
    shift, distortion = modelfit.quasi_static(amplitude, isat, sharp, isat, sharp, ig, cf, frequency)
    assert shift == pytest.approx(sharp * math.log(1 - 2 * ig / isat), abs=1e-6)
    if ig == 0:
        assert distortion == pytest.approx(square_wave_thd_db(isat, amplitude, cf, frequency), abs=0.05)
        # the third harmonic alone is 4 / (9 pi) isat / (2 pi f cf amplitude); h5 to h9 add 0.70 dB
        third = 20 * math.log10(4 / (9 * math.pi) * isat / (2 * math.pi * frequency * cf * amplitude))
        assert distortion - third == pytest.approx(0.70, abs=0.01)


def test_quasi_static_follows_frequency():
    values = [modelfit.quasi_static(0.3, 6.8e-12, 0.026, 6.9e-12, 0.026, 2e-12, 1e-12, hz)[1] for hz in (100, 1e3)]
    assert values[0] - values[1] == pytest.approx(20.0, abs=1e-6)


def test_quasi_static_gate_falls_with_its_current():
    shifts = [modelfit.quasi_static(0.3, 6.8e-12, 0.026, 6.9e-12, 0.026, ig, 1e-12, 1e3)[0]
              for ig in (-1e-12, 0.0, 1e-12, 2e-12)]
    assert all(later < earlier for earlier, later in zip(shifts, shifts[1:]))


def test_quasi_static_gate_follows_the_output_common_mode():
    # a symmetric stack with no gate current carries nothing at rest with the gate on the
    # outputs' common mode, vocm + acm shift, so the gate sits at vocm / (1 - acm)
    vocm, acm = 2e-3, 0.1
    shift, _ = modelfit.quasi_static(0.0, 5e-12, 0.026, 5e-12, 0.026, 0.0, 1e-12, 1e3, vocm=vocm, acm=acm)
    assert shift == pytest.approx(vocm / (1 - acm), abs=1e-6)


def test_quasi_static_gate_current_slope():
    # a gate current that rises with the gate holds it lower
    base = modelfit.quasi_static(0.3, 6.8e-12, 0.026, 6.9e-12, 0.026, 2e-12, 1e-12, 1e3)[0]
    held = modelfit.quasi_static(0.3, 6.8e-12, 0.026, 6.9e-12, 0.026, 2e-12, 1e-12, 1e3, gig=20e-12)[0]
    assert held != base and abs(held) < abs(base) + 1e-4


def test_quasi_static_without_a_level_fails():
    # the stack brings at most isat_out into the gate
    with pytest.raises(DataError, match="no quasi-static gate level"):
        modelfit.quasi_static(0.3, 5e-12, 0.026, 5e-12, 0.026, 6e-12, 1e-12, 1e3)


# overload

def test_overload_recovery():
    table = modelfit.read_tran(cases_file("overload_model.dat"), ["outp", "outn"])
    recovery, shift = modelfit.overload_recovery(table.scale, table.column("outp"), table.column("outn"),
                                                 *case.OVERLOAD_S)
    assert recovery == pytest.approx(case.OVERLOAD_RECOVERY_S, abs=5e-9)
    assert shift == pytest.approx(case.OVERLOAD_SHIFT_V, abs=1e-9)


def test_overload_recovery_refusals():
    table = modelfit.read_tran(cases_file("overload_model.dat"), ["outp", "outn"])
    time, outp, outn = table.scale, table.column("outp"), table.column("outn")
    with pytest.raises(DataError, match="does not hold"):
        modelfit.overload_recovery(time, outp, outn, 100e-6, 290e-6)
    moving = outp + 1e-4 * (time - time[0]) / 1e-6
    with pytest.raises(DataError, match="still moves"):
        modelfit.overload_recovery(time, moving, outn, *case.OVERLOAD_S)
    # outputs railed before the overload: nothing to recover to
    with pytest.raises(DataError, match="no balance"):
        modelfit.overload_recovery(time, numpy.full_like(time, 1.05), numpy.full_like(time, 0.15), *case.OVERLOAD_S)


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


SCHEMATIC_OTA = """.subckt ota gp gn outp outn cmc nb vdd vss
XM1 x1 gp ts vss sg13_lv_nmos w=12u l=1u ng=4 ; input
XM2 x2 gn ts vss sg13_lv_nmos w=12u l=1u ng=4
XM0 ts nb vss vss sg13_lv_nmos w=8u l=2u ng=2
.ends ota
.subckt other gp gn
XM1 a gn 0 0 sg13_lv_nmos w=1u l=1u
.ends other
"""


def test_planted_netlist_schematic():
    text, moved = bench.planted_netlist(SCHEMATIC_OTA, 1e-3)
    lines = text.splitlines()
    assert moved == 1
    # -1 mV behind gn is +1 mV at gp, as the model's vos
    assert lines[1] == "VPLANT gn_plant gn dc -0.001"
    assert lines[2].split()[2] == "gp"
    assert lines[3].split()[:3] == ["XM2", "x2", "gn_plant"]
    # another cell's gn stays
    assert text.count("gn_plant") == 2


def test_planted_netlist_extracted_fingers():
    ota = (".subckt ota gp gn outp outn cmc nb vdd vss\n"
           "X1 x2 gn ts vss sg13_lv_nmos ad=0.57p w=3u l=1u\nX11 x1 gp ts vss sg13_lv_nmos ad=0.57p w=3u l=1u\n"
           "X36 x1 gp ts vss sg13_lv_nmos w=3u l=1u\nX40 x2 gn ts vss sg13_lv_nmos w=3u l=1u\n"
           "C1 gn vss 1f\n.ends\n")
    text, moved = bench.planted_netlist(ota, -2e-3)
    assert moved == 2
    assert "VPLANT gn_plant gn dc 0.002" in text
    assert "C1 gn vss 1f" in text


def test_planted_netlist_beside_a_source_on_gp():
    text, moved = bench.planted_netlist(offset_ota(SCHEMATIC_OTA, 1e-3), 1e-3)
    assert moved == 1
    assert "VOFFSET gp_offset gp dc 0.001" in text


@pytest.mark.parametrize("text, message", [
    (SCHEMATIC_OTA.replace(".subckt ota", ".subckt amp"), "0 subckt ota"),
    (SCHEMATIC_OTA.replace("XM2 x2 gn", "XM2 x2 gx"), "0 devices gated by gn"),
    (SCHEMATIC_OTA.replace("XM1 x1 gp ts vss", "XM1 x1 gp ts vss sg13_lv_nmos\nXM1B x1 gp ts vss"),
     "expected a matched pair"),
    (SCHEMATIC_OTA.replace("ota gp gn", "ota gn gp"), "expected gp gn first"),
])
def test_planted_netlist_refusals(text, message):
    with pytest.raises(bench.RunError, match=message):
        bench.planted_netlist(text, 1e-3)


# the model's own equations

# the leak's slope at zero, isat / (2 vtrans), puts its corner with cu at 10 Hz
LEAK_CORNER_HZ = 10.0
VTRANS = 0.026
MODEL = {"cu": 1e-12, "cp": 0.2e-12, "ron": 2e3,
         "isat_gate": 2 * VTRANS * 2 * math.pi * 1e-12 * LEAK_CORNER_HZ, "vslope_gate": VTRANS,
         "isat_out": 2 * VTRANS * 2 * math.pi * 1e-12 * LEAK_CORNER_HZ, "vtrans": VTRANS, "ig": 1e-12,
         "a0": 1000.0, "gbw": 20e6, "fp2": 40e6, "sr": 10e6, "vos": 5e-3, "headroom_high": 0.15,
         "headroom_low": 0.15}


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    """Folder with the compiled model, the test parameters and a header."""
    folder = tmp_path_factory.mktemp("model")
    bench.compile_model(folder)
    (folder / "model.lib").write_text("* test parameters\n" + bench.model_card(MODEL))
    # the solver's tolerances below the stacks' picoamperes
    (folder / "header.spice").write_text("* test header\n.param vdd=1.2\n.temp 27\n"
                                         ".option reltol=1e-6 abstol=1e-18\n")
    return folder


def run_folder(compiled, name, card=None):
    run = compiled / name
    run.mkdir()
    (run / "tahr_gain.osdi").write_bytes((compiled / "tahr_gain.osdi").read_bytes())
    (run / "model.lib").write_text(card or (compiled / "model.lib").read_text())
    return run


def own_deck(run, name, text):
    """A deck of the test's own, in the layout of bench.write_deck."""
    deck = run / f"{name}.sp"
    deck.write_text(text)
    bench.simulate(deck)


@pytest.fixture(scope="module")
def model_run(compiled):
    """The model in the closed-loop fixture at codes 0 and 3."""
    header = compiled / "header.spice"
    results = {}
    for code in (0, 3):
        run = run_folder(compiled, f"code{code}")
        print(f"model test: closed loop at code {code}", file=sys.stderr)
        bench.simulate(bench.write_deck("closed_loop", run, [header], {"code": code, "vos": MODEL["vos"]}))
        results[code] = modelfit.read_ac(run / "model_ac.dat", ["out", "in"])
        _, outp, outn = offset.operating_point(run / "model_op.dat", "outp", "outn")
        results["held", code] = outp - outn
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
    # the leak's corner of 10 Hz at the held gates, lowered by the gate's capacitance over the
    # loop gain
    loop = (1 + MODEL["a0"]) * MODEL["cu"]
    corner = LEAK_CORNER_HZ * loop / (loop + 8 * MODEL["cu"] + MODEL["cp"])
    expected = -10 * math.log10(1 + (corner / table.scale[at]) ** 2)
    assert expected == pytest.approx(-2.97, abs=0.01)
    # the gates, held vos apart, sit a little off the stacks' zero
    assert 20 * math.log10(response[at] / reference) == pytest.approx(expected, abs=0.02)


def test_model_held_at_balance(model_run):
    # the closed-loop fixture holds the gates vos apart, so the OTA sits at balance
    for code in (0, 3):
        assert abs(model_run["held", code]) < 1e-6


DC_DECK = """* tahr-gain model test: free operating point
.param code={code}
.include $ROOT/model/instance.sp
.include model.lib
.include $ROOT/model/trandrive.sp
.include {header}
vsp sp vcmr 0
vsn sn vcmr 0
.control
pre_osdi tahr_gain.osdi
set wr_singlescale
set wr_vecnames
op
let outp = v(outp)
let outn = v(outn)
let gp = v(x1.gp)
let gn = v(x1.gn)
wrdata dc_op.dat outp outn gp gn
.endc
.end
"""


def free_offset(parameters):
    """outp - outn of the model with free gates at DC: each stack carries ig into its gate,
    the OTA's DC gain holds the gates' difference at -vos plus its output over a0."""
    stack = [parameters[name] for name in ("isat_gate", "vslope_gate", "isat_out", "vtrans")]

    def gate(out):
        return scipy.optimize.brentq(lambda level: modelfit.stack_current(level, out, *stack) + parameters["ig"],
                                     -0.5, 0.5, xtol=1e-12)

    def balance(y):
        return gate(-y / 2) - gate(y / 2) + parameters["vos"] - y / parameters["a0"]

    # within +/- 10 mV of vcm the stacks can still bring ig into the gates
    return scipy.optimize.brentq(balance, -0.02, 0.02, xtol=1e-12)


@pytest.mark.parametrize("code", [0, 3])
@pytest.mark.parametrize("ig", [0.0, MODEL["ig"]])
def test_model_offset(compiled, code, ig):
    # free gates: with no gate current the stacks' DC gain is one and the output offset is
    # vos; with it, each gate sits below its output and moves more than its output does
    parameters = dict(MODEL, ig=ig)
    run = run_folder(compiled, f"dc{code}_{ig:g}", "* gate current\n" + bench.model_card(parameters))
    own_deck(run, "dc", DC_DECK.format(code=code, header=compiled / "header.spice"))
    table = ngdata.read(run / "dc_op.dat", ["outp", "outn", "gp", "gn"])
    outp, outn = table.column("outp")[0], table.column("outn")[0]
    expected = free_offset(parameters)
    if ig == 0:
        assert expected == pytest.approx(MODEL["vos"], rel=2e-3)
    else:
        assert expected < 0.8 * MODEL["vos"]
    assert outp - outn == pytest.approx(expected, rel=2e-3)
    for gate, output in (("gp", outn), ("gn", outp)):
        current = modelfit.stack_current(table.column(gate)[0] - 0.6, output - 0.6, MODEL["isat_gate"],
                                         MODEL["vslope_gate"], MODEL["isat_out"], MODEL["vtrans"])
        assert current == pytest.approx(-ig, abs=1e-3 * MODEL["isat_out"])


STACK_DECK = """* tahr-gain model test: stack current
.include $ROOT/model/instance.sp
.include model.lib
.include $ROOT/model/trandrive.sp
.include {header}
.param code=3

* both gates driven together: the OTA stays at balance and the outputs at vcm
vsp sp vcmr 0
vsn sn vcmr 0
vgate gate vcmr 0
vhp x1.gp gate 0
egn x1.gn 0 x1.gp 0 1
.control
pre_osdi tahr_gain.osdi
set wr_singlescale
set wr_vecnames
save vhp#branch v(outn)
dc vgate -0.3 0.3 0.01
let igate = -vhp#branch
let outn = v(outn)
wrdata stack.dat igate outn
.endc
.end
"""


# gate current slope and output common mode, as the bench fits them at tt
GATE_AND_CM = {"gig": 6.7e-12, "vocm": 0.6e-3, "acm": 0.086}


def test_model_stack_matches_its_equation(compiled):
    parameters = dict(MODEL, vos=0.0, **GATE_AND_CM)
    run = run_folder(compiled, "stack", "* no offset\n" + bench.model_card(parameters))
    own_deck(run, "stack", STACK_DECK.format(header=compiled / "header.spice"))
    table = ngdata.read(run / "stack.dat", ["igate", "outn"])
    gate = table.scale
    # the outputs' common mode follows the gates'
    assert numpy.allclose(table.column("outn"), 0.6 + parameters["vocm"] + parameters["acm"] * gate, atol=1e-6)
    expected = modelfit.stack_current(gate, table.column("outn") - 0.6, MODEL["isat_gate"], MODEL["vslope_gate"],
                                      MODEL["isat_out"], MODEL["vtrans"]) + MODEL["ig"] + parameters["gig"] * gate
    assert numpy.allclose(table.column("igate"), expected, rtol=1e-5, atol=1e-18)


def test_model_overload_does_not_wind_up(compiled):
    # 0.3 V differential at code 3 for 50 us: a wound-up state held the output clipped
    # for about 10 us after the input returned
    run = run_folder(compiled, "overload")
    print("model test: overload", file=sys.stderr)
    bench.simulate(bench.write_deck("overload", run, [compiled / "header.spice"], {"code": 3, "vos": MODEL["vos"]}))
    table = modelfit.read_tran(run / "overload_model.dat", ["outp", "outn"])
    recovery, shift = modelfit.overload_recovery(table.scale, table.column("outp"), table.column("outn"),
                                                 *bench.OVERLOAD_S)
    assert recovery < 1e-6
    assert abs(shift) < 20e-3


def test_unbounded_state_winds_up(compiled):
    # the same overload on a copy of the model without the bound: the run that shows it
    run = run_folder(compiled, "unbounded")
    source = (ROOT / "model" / "tahr_gain.va").read_text()
    assert source.count("localparam real bound_rate = 10;") == 1
    (run / "unbounded.va").write_text(source.replace("bound_rate = 10;", "bound_rate = 0;"))
    result = subprocess.run(["openvaf", str(run / "unbounded.va"), "-o", str(run / "tahr_gain.osdi")],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    print("model test: overload without the bound", file=sys.stderr)
    bench.simulate(bench.write_deck("overload", run, [compiled / "header.spice"], {"code": 3, "vos": MODEL["vos"]}))
    table = modelfit.read_tran(run / "overload_model.dat", ["outp", "outn"])
    recovery, _ = modelfit.overload_recovery(table.scale, table.column("outp"), table.column("outn"),
                                             *bench.OVERLOAD_S)
    assert recovery > 5e-6


def test_misspelt_parameter_fails(compiled):
    # ngspice warns about an unknown name on the card and runs on with the default
    card = bench.model_card(MODEL).replace("isat_out=", "isat_ot=")
    run = run_folder(compiled, "misspelt", "* misspelt\n" + card)
    with pytest.raises(bench.RunError, match="unrecognized parameter"):
        bench.simulate(bench.write_deck("closed_loop", run, [compiled / "header.spice"], {"code": 3}))


def test_model_bandwidth_follows_gbw(model_run):
    table = model_run[3]
    response = numpy.abs(table.column("out") / table.column("in"))
    reference = response[numpy.argmin(numpy.abs(table.scale - 1e3))]
    beta = MODEL["cu"] / (9 * MODEL["cu"] + MODEL["cp"])
    # closed loop near gbw * beta: well above at 100 kHz, well below at 10 MHz
    assert response[numpy.argmin(numpy.abs(table.scale - 1e5))] / reference > 0.99
    assert response[numpy.argmin(numpy.abs(table.scale - 10 * MODEL["gbw"] * beta))] / reference < 0.2


# the bench on transistors with a known offset

OFFSET_V = 1e-3
OFFSET_CONFIG = """kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "test of the model bench with a known offset"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[library]
cells = {cells}
schematic = "spice/{{cell}}.sp"
bench = "model"
reason = "the model bench alone"

[spice]
options = "method=gear reltol=1e-4"
init = ["set num_threads=1"]

[[cell]]
name = "ota"
schematic = "{ota}"

[[bench]]
name = "model"
cell = {cells}
command = "python3 model/bench.py"
"""


def offset_ota(text, volts):
    """The OTA with a source in series with its gp input, on the first input device."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) > 2 and fields[0].upper() == "XM1" and fields[2] == "gp":
            fields[2] = "gp_offset"
            lines[index:index + 1] = [f"VOFFSET gp_offset gp dc {volts:g}", " ".join(fields)]
            return "\n".join(lines) + "\n"
    raise AssertionError("no input device XM1 on gp in spice/ota.sp")


def test_bench_reads_a_known_offset(tmp_path):
    # 1 mV in series with the OTA's gp input, in a test copy of the OTA: the closed-loop run
    # reads 1 mV, where the small-signal fixture's held gates give a0 times it
    (tmp_path / "ota.sp").write_text(offset_ota((ROOT / "spice" / "ota.sp").read_text(), OFFSET_V))
    cells = '["ota", "cmfb", "bias", "leak_bias", "qfg_leak", "reset", "capbank", "gain_decode"]'
    config = tmp_path / "model_offset.toml"
    config.write_text(OFFSET_CONFIG.format(cells=cells, ota=tmp_path / "ota.sp"))
    print("model test: model bench with a 1 mV OTA offset, about 30 s", file=sys.stderr)
    result = subprocess.run(["signoff", "sim", str(config), "model", "--corner", "tt", "--out", str(tmp_path / "out")],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    run = tmp_path / "out" / "spec" / "model" / "tt"
    log = (run / "command.log").read_text()
    assert "VOFFSET" in (run / "cells.spice").read_text()
    figures = dict(re.findall(r"^(\w+) = (\S+)$", log, re.MULTILINE))
    assert "offset_mv" in figures, result.stdout + result.stderr
    assert float(figures["offset_mv"]) == pytest.approx(OFFSET_V * 1e3, rel=0.01)
    _, outp, outn = offset.operating_point(run / "transistors_op.dat", "outp", "outn")
    assert abs(outp - outn) > 100 * OFFSET_V
    # under a sine the model's offset follows the transistors' within the row's 0.1 mV
    for source in ("transistors", "model"):
        print(f"model test: offset under signal, {source} {figures[f'qs_offset_mv_{source}']} mV, "
              f"with the bench's own planted on top {figures[f'qs_planted_offset_mv_{source}']} mV", file=sys.stderr)
    assert abs(float(figures["qs_offset_mv_transistors"])) > 0.1 * OFFSET_V * 1e3
    assert float(figures["qs_offset_nominal_err_mv"]) < 0.1
    # the bench plants the same polarity again: twice the offset in its second run
    assert float(figures["qs_planted_offset_mv_transistors"]) == pytest.approx(
        2 * float(figures["qs_offset_mv_transistors"]), rel=0.1)
