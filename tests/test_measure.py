"""Measurement script tests."""
import math
import pathlib
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(CASES))

import gain  # noqa: E402
import make_cases as case  # noqa: E402
import ngdata  # noqa: E402
import thd  # noqa: E402


# helpers

def run(script, *arguments):
    """Run a script from the project root, as a bench's post command does."""
    command = [sys.executable, f"measure/{script}.py", *map(str, arguments)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


def measure(script, *arguments):
    result, figures = run(script, *arguments)
    assert result.returncode == 0, result.stderr
    return figures


def refuse(script, *arguments, reason=""):
    result, _ = run(script, *arguments)
    assert result.returncode != 0, result.stdout
    assert result.stdout.strip() == "", "a failed measurement printed a figure"
    assert reason in result.stderr, result.stderr
    assert "Traceback" not in result.stderr, result.stderr
    return result.stderr


def cases_file(name):
    return CASES / name


def bisect(function, low, high, steps=200):
    """Root of a function that changes sign between low and high (log scale)."""
    low, high = math.log10(low), math.log10(high)
    sign = function(10**low) > 0
    for _ in range(steps):
        middle = (low + high) / 2
        if (function(10**middle) > 0) == sign:
            low = middle
        else:
            high = middle
    return 10 ** ((low + high) / 2)


# case files

def test_cases_are_current(tmp_path):
    subprocess.run([sys.executable, str(CASES / "make_cases.py"), "--dir", str(tmp_path)],
                   check=True, capture_output=True)
    written = sorted(path.name for path in tmp_path.iterdir())
    committed = sorted(path.name for path in CASES.glob("*.dat"))
    assert written == committed
    for name in written:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name
        assert (tmp_path / name).stat().st_size < 8000, name


# reader

def test_reader_pairs_complex_columns():
    table = ngdata.read(cases_file("ac_band.dat"), ["out", "in"])
    assert table.scale_name == "frequency"
    assert table.points == 81
    assert numpy.iscomplexobj(table.column("out"))
    assert table.column("in")[0] == pytest.approx(case.BAND_INPUT, rel=1e-8)


def test_reader_ngspice_layout(tmp_path):
    # typed from an ngspice .ac run with wr_singlescale and wr_vecnames
    path = tmp_path / "rc.dat"
    path.write_text(
        " frequency       v(out)          v(out)          v(in)           v(in)          \n"
        " 1.00000000e+01  9.96067682e-01 -6.25847783e-02  1.00000000e+00  0.00000000e+00 \n"
        " 3.16227766e+01  9.62020936e-01 -1.91145638e-01  1.00000000e+00  0.00000000e+00 \n"
    )
    table = ngdata.read(path, ["v(out)", "v(in)"])
    assert table.points == 2
    assert table.column("v(out)")[1] == pytest.approx(0.962020936 - 0.191145638j)


def test_reader_op_scale_is_dummy():
    table = ngdata.read(cases_file("op_offset.dat"), ["v(outp)", "v(outn)"])
    assert table.names == ["v(outp)", "v(outn)"]
    assert table.column("v(outp)")[0] == pytest.approx(case.OP_OUTP_V)


def test_reader_cli():
    figures = measure("ngdata", cases_file("tran_settle.dat"), "--name", "v(vcm)")
    assert figures == {"points": 81, "columns": 3}
    refuse("ngdata", cases_file("tran_settle.dat"), "--name", "v(out)", reason="no column")


def test_reader_refuses_real_pair_outside_ac(tmp_path):
    path = tmp_path / "pair.dat"
    path.write_text(" time out out\n 0 1 2\n 1 1 2\n")
    with pytest.raises(ngdata.DataError, match="complex columns come from .ac only"):
        ngdata.read(path)


# bad input, every script

def garble(text, how):
    lines = text.splitlines(keepends=True)
    middle = len(lines) // 2 if len(lines) > 2 else 1
    fields = lines[middle].split()
    if how == "number":
        fields[1] = "1.2.3e-4"
    elif how == "nan":
        fields[1] = "nan"
    elif how == "underscore":
        fields[1] = "1_0"
    elif how == "short row":
        fields = fields[:-1]
    elif how == "no header":
        return "".join(lines[1:])
    elif how == "header only":
        return lines[0]
    elif how == "cut":
        return text[: len(text) - len(lines[-1]) // 2]
    elif how == "binary":
        return "\x00\x01\x7f\x00 garbage\n" + text
    lines[middle] = " " + " ".join(fields) + "\n"
    return "".join(lines)


# script, arguments with {file}, case file, a column the script needs
USERS = {
    "gain ac": ("gain", ["--ac", "{file}", "--code", "3"], "ac_band.dat", "in"),
    "gain tran": ("gain", ["--tran", "{file}", "--freq", "1e4", "--window", "0", "50e-6", "150e-6"],
                  "tran_gain.dat", "out"),
    "bandwidth": ("bandwidth", ["--ac", "{file}"], "ac_band.dat", "out"),
    "corner": ("corner", ["--ac", "{file}"], "ac_band.dat", "in"),
    "thd": ("thd", ["--tran", "{file}", "--freq", case.THD_FREQ_HZ, "--first", case.THD_FIRST_S,
                    "--count", case.THD_COUNT], "tran_thd.dat", "out"),
    "offset op": ("offset", ["--op", "{file}"], "op_offset.dat", "v(outn)"),
    "offset ac": ("offset", ["--values", "0.6", "0.6", "--ac", "{file}", "--code", "3"], "ac_band.dat", "out"),
    "phase margin": ("phase_margin", ["--ac", "{file}"], "loop_two_pole.dat", "T"),
    "settle": ("settle", ["--tran", "{file}", "--after", "10e-6", "--tail", "10e-6"],
               "tran_settle.dat", "v(vcm)"),
}
DAMAGE = ["missing", "column", "number", "nan", "underscore", "short row", "no header",
          "header only", "cut", "binary"]


@pytest.mark.parametrize("user", USERS)
def test_good_case_passes(user):
    script, arguments, name, _ = USERS[user]
    measure(script, *[str(cases_file(name)) if item == "{file}" else item for item in arguments])


@pytest.mark.parametrize("how", DAMAGE)
@pytest.mark.parametrize("user", USERS)
def test_bad_input_fails(user, how, tmp_path):
    script, arguments, name, column = USERS[user]
    text = cases_file(name).read_text()
    path = tmp_path / name
    if how == "column":
        header, _, rest = text.partition("\n")
        names = header.split()
        assert column in names, f"{column} is not in {name}"
        path.write_text(" " + " ".join(f"{item}x" if item == column else item for item in names) + "\n" + rest)
    elif how != "missing":
        path.write_text(garble(text, how))
    refuse(script, *[str(path) if item == "{file}" else item for item in arguments])


# gain, .ac

def band_error_db(code, frequency=1e3):
    response = case.band_response(numpy.array([frequency]))[0]
    return 20 * math.log10(abs(response)) - 20 * math.log10(2**code)


def test_gain_ac_code3():
    figures = measure("gain", "--ac", cases_file("ac_band.dat"), "--code", 3)
    # 0.1 dB less the high-pass droop at 1 kHz
    assert figures["err_db"] == pytest.approx(band_error_db(3), abs=1e-4)
    assert figures["err_db"] == pytest.approx(0.0931, abs=1e-4)


def test_gain_ac_other_code_and_frequency():
    figures = measure("gain", "--ac", cases_file("ac_band.dat"), "--code", 2, "--at", 100)
    assert figures["err_db"] == pytest.approx(band_error_db(2, 100.0), abs=2e-3)


def test_gain_ac_code_as_float():
    figures = measure("gain", "--ac", cases_file("ac_band.dat"), "--code", "3.0")
    assert figures["err_db"] == pytest.approx(band_error_db(3), abs=1e-4)
    refuse("gain", "--ac", cases_file("ac_band.dat"), "--code", "2.5", reason="whole number")
    refuse("gain", "--ac", cases_file("ac_band.dat"), "--code", "4", reason="not 0..3")


def test_gain_ac_inverted_fails():
    refuse("gain", "--ac", cases_file("ac_inverted.dat"), "--code", 3, reason="inverted")


def test_gain_ac_reference_outside_sweep_fails():
    refuse("gain", "--ac", cases_file("ac_narrow.dat"), "--code", 3, reason="outside the sweep")


def test_gain_ac_needs_code():
    refuse("gain", "--ac", cases_file("ac_band.dat"), reason="--code")


# gain, .tran windows

TRAN_WINDOWS = ["--window", "0", "50e-6", "150e-6", "--window", "1", "250e-6", "350e-6"]
TRAN_WINDOWS_REVERSED = ["--window", "1", "250e-6", "350e-6", "--window", "0", "50e-6", "150e-6"]


@pytest.mark.parametrize("windows", [TRAN_WINDOWS, TRAN_WINDOWS_REVERSED], ids=["in order", "reversed"])
@pytest.mark.parametrize("name", case.TRAN_ERRORS_DB)
def test_gain_tran_worst_code(name, windows):
    figures = measure("gain", "--tran", cases_file(name), "--freq", case.TRAN_FREQ_HZ, *windows)
    errors = case.TRAN_ERRORS_DB[name]
    assert figures["err_db_code0"] == pytest.approx(errors[0], abs=1e-4)
    assert figures["err_db_code1"] == pytest.approx(errors[1], abs=1e-4)
    worst = max(errors, key=abs)
    assert figures["err_db"] == pytest.approx(worst, abs=1e-4)


def test_gain_tran_inverted_fails():
    refuse("gain", "--tran", cases_file("tran_gain_inverted.dat"), "--freq", 1e4,
           "--window", 0, 0, 100e-6, reason="inverted")


def test_gain_tran_short_window_fails():
    refuse("gain", "--tran", cases_file("tran_gain.dat"), "--freq", 1e4,
           "--window", 0, 50e-6, 90e-6, reason="less than one period")
    refuse("gain", "--tran", cases_file("tran_gain_inverted.dat"), "--freq", 1e5,
           "--window", 0, 0, 40e-6, reason="need 20")


def test_gain_tran_window_outside_run_fails():
    refuse("gain", "--tran", cases_file("tran_gain.dat"), "--freq", 1e4,
           "--window", 1, 350e-6, 450e-6, reason="outside the run")


def test_gain_tran_same_code_twice_fails():
    refuse("gain", "--tran", cases_file("tran_gain.dat"), "--freq", 1e4,
           "--window", 0, 50e-6, 150e-6, "--window", "0.0", 250e-6, 350e-6, reason="two windows")


@pytest.mark.parametrize("level", [0.0, 1e-3])
def test_gain_tran_flat_input_fails(level, tmp_path):
    table = ngdata.read(cases_file("tran_gain.dat"))
    path = tmp_path / "flat.dat"
    path.write_text(case.table(["time", "out", "in"],
                               [table.scale, table.column("out"), level + 0 * table.scale]))
    refuse("gain", "--tran", path, "--freq", 1e4, "--window", 0, 50e-6, 150e-6, reason="no sine")


def test_gain_tran_phase_is_lag():
    table = ngdata.read(cases_file("tran_gain.dat"))
    _, phase, points = gain.window_gain_db(table, case.TRAN_FREQ_HZ, 50e-6, 150e-6)
    assert phase == pytest.approx(-case.TRAN_LAG_DEG, abs=1e-3)
    assert points == 25


def test_worst_keeps_sign_and_order():
    assert gain.worst([-0.25, 0.1]) == -0.25
    assert gain.worst([0.1, -0.25]) == -0.25
    assert gain.worst([-0.1, 0.25]) == 0.25
    assert gain.worst([0.25, -0.1]) == 0.25


# bandwidth and corner

def band_edge(low, high):
    reference = abs(case.band_response(numpy.array([1e3]))[0])
    return bisect(lambda f: abs(case.band_response(numpy.array([f]))[0]) / reference - 0.5**0.5,
                  low, high)


def test_bandwidth_upper_edge():
    figures = measure("bandwidth", "--ac", cases_file("ac_band.dat"))
    expected = band_edge(1e4, 1e8)
    # the 1 kHz reference sits 0.007 dB down the high-pass slope
    assert expected == pytest.approx(case.BAND_LP_HZ, rel=3e-3)
    assert figures["bw_mhz"] == pytest.approx(expected / 1e6, rel=2e-3)


def test_corner_lower_edge():
    figures = measure("corner", "--ac", cases_file("ac_band.dat"))
    expected = band_edge(1.0, 1e3)
    assert expected == pytest.approx(case.BAND_HP_HZ, rel=3e-3)
    assert figures["corner_hz"] == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("script", ["bandwidth", "corner"])
def test_edge_beyond_sweep_fails(script):
    refuse(script, "--ac", cases_file("ac_flat.dat"), reason="extend the sweep")
    refuse(script, "--ac", cases_file("ac_narrow.dat"), reason="outside the sweep")


# phase margin

def loop_margin(poles):
    ugf = bisect(lambda f: abs(case.loop_response(numpy.array([f]), poles)[0]) - 1, 1e2, 1e9)
    return 180 - sum(math.degrees(math.atan(ugf / pole)) for pole in poles), ugf


@pytest.mark.parametrize("name", case.LOOP_POLES_HZ)
def test_phase_margin(name):
    figures = measure("phase_margin", "--ac", cases_file(name))
    margin, ugf = loop_margin(case.LOOP_POLES_HZ[name])
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.3)
    assert figures["ugf_mhz"] == pytest.approx(ugf / 1e6, rel=1e-2)


def test_phase_margin_known_values():
    # the unstable loop is past -180 deg at unity gain, so its phase must be unwrapped
    assert loop_margin(case.LOOP_POLES_HZ["loop_two_pole.dat"])[0] == pytest.approx(65.5, abs=0.1)
    assert loop_margin(case.LOOP_POLES_HZ["loop_three_pole.dat"])[0] == pytest.approx(32.7, abs=0.1)
    assert loop_margin(case.LOOP_POLES_HZ["loop_unstable.dat"])[0] == pytest.approx(-27.8, abs=0.1)


def test_phase_margin_sign_left_in_fails():
    refuse("phase_margin", "--ac", cases_file("loop_sign.dat"), reason="sign of T")


def test_phase_margin_no_crossing_fails(tmp_path):
    frequency = case.decade_sweep(1e2, 1e6, 5)
    path = tmp_path / "high.dat"
    path.write_text(case.table(["frequency", "T"], [frequency, case.loop_response(frequency, (1e9,))]))
    refuse("phase_margin", "--ac", path, reason="never crosses")


# THD

THD_RECORD = ["--first", case.THD_FIRST_S, "--count", case.THD_COUNT]


def test_thd_known_harmonics():
    figures = measure("thd", "--tran", cases_file("tran_thd.dat"), "--freq", case.THD_FREQ_HZ, *THD_RECORD)
    power = sum(10 ** (level / 10) for level in case.THD_HARMONICS_DBC.values())
    # h5 lands in bin 29 only after folding about fs/2
    assert figures["thd_dbc"] == pytest.approx(10 * math.log10(power), abs=0.01)
    assert figures["thd_dbc"] == pytest.approx(-59.03, abs=0.01)
    assert figures["fund_vpp"] == pytest.approx(2 * case.THD_AMPLITUDE_V, rel=1e-4)


def test_thd_samples_at_instants():
    time = numpy.array([0.0, 1e-6, 3e-6, 4e-6])
    values = 1e6 * time
    samples = thd.sample(time, values, numpy.array([0.0, 1.5e-6, 4e-6]))
    assert samples == pytest.approx([0.0, 1.5, 4.0])


def test_thd_folded_bins():
    assert thd.folded_bin(5, case.THD_CYCLES, case.THD_COUNT) == 29
    assert thd.folded_bin(9, case.THD_CYCLES, case.THD_COUNT) == 1


def test_thd_wrong_tone_fails():
    refuse("thd", "--tran", cases_file("tran_thd.dat"), "--freq", 5 * 1e6 / 64, *THD_RECORD,
           reason="no test tone")


def test_thd_incoherent_record_fails():
    refuse("thd", "--tran", cases_file("tran_thd.dat"), "--freq", 1e5, *THD_RECORD, reason="not coherent")


def test_thd_coarse_steps_fail():
    refuse("thd", "--tran", cases_file("tran_thd_coarse.dat"), "--freq", case.THD_FREQ_HZ, *THD_RECORD,
           reason="longer than the sample period")


def test_thd_record_outside_run_fails():
    refuse("thd", "--tran", cases_file("tran_thd.dat"), "--freq", case.THD_FREQ_HZ,
           "--first", 30e-6, "--count", case.THD_COUNT, reason="outside")


# offset

def test_offset_op():
    figures = measure("offset", "--op", cases_file("op_offset.dat"))
    assert figures == {"offset_mv": pytest.approx(14.5, abs=1e-6)}


@pytest.mark.parametrize("outp, outn, offset", [(0.62, 0.585, 35.0), (0.585, 0.62, -35.0)])
def test_offset_sign(outp, outn, offset):
    figures = measure("offset", "--values", outp, outn)
    assert figures["offset_mv"] == pytest.approx(offset, abs=1e-6)


def test_offset_mismatch_pass_from_ac():
    figures = measure("offset", "--op", cases_file("op_offset.dat"), "--ac", cases_file("ac_band.dat"),
                      "--code", 3)
    assert figures["err_db"] == pytest.approx(band_error_db(3), abs=1e-4)
    assert figures["pass"] == 1


@pytest.mark.parametrize(
    "values, err_db, passed",
    [
        (("0.615", "0.586"), "0.29", 1),
        (("0.586", "0.615"), "-0.29", 1),
        (("0.616", "0.585"), "0", 0),
        (("0.585", "0.616"), "0", 0),
        (("0.6", "0.6"), "0.31", 0),
        (("0.6", "0.6"), "-0.31", 0),
    ],
)
def test_offset_mismatch_pass_limits(values, err_db, passed):
    figures = measure("offset", "--values", *values, "--err-db", err_db)
    assert figures["pass"] == passed


def test_offset_code_as_float():
    figures = measure("offset", "--values", 0.6, 0.6, "--ac", cases_file("ac_band.dat"), "--code", "3.0")
    assert figures["err_db"] == pytest.approx(band_error_db(3), abs=1e-4)


def test_offset_wrong_code_does_not_pass():
    # code 2 reads the 18 dB response as 6 dB too high
    figures = measure("offset", "--values", 0.6, 0.6, "--ac", cases_file("ac_band.dat"), "--code", 2)
    assert figures["err_db"] == pytest.approx(band_error_db(2), abs=1e-4)
    assert figures["pass"] == 0


def test_offset_refusals():
    refuse("offset", "--op", cases_file("op_two_rows.dat"), reason="one")
    refuse("offset", "--values", 0.6, 0.6, "--ac", cases_file("ac_inverted.dat"), "--code", 3, reason="inverted")
    refuse("offset", "--values", "nan", 0.6, reason="finite")
    refuse("offset", "--values", 0.6, 0.6, "--err-db", "inf", reason="finite")


# settle

def settle_time(step, tau, offset, band=10e-3):
    return tau * math.log(abs(step) / band)


@pytest.mark.parametrize("name", ["tran_settle.dat", "tran_settle_swap.dat"])
def test_settle_worst_side(name):
    figures = measure("settle", "--tran", cases_file(name), "--after", case.SETTLE_AFTER_S, "--tail", 10e-6)
    slow = max(settle_time(*case.SETTLE_OUTP), settle_time(*case.SETTLE_OUTN))
    assert slow == pytest.approx(9.657e-6, rel=1e-3)
    assert figures["settle_us"] == pytest.approx(slow * 1e6, abs=0.05)
    largest = max(abs(case.SETTLE_OUTP[2]), abs(case.SETTLE_OUTN[2]))
    assert figures["final_offset_mv"] == pytest.approx(largest * 1e3, abs=1e-3)


def test_settle_wider_band():
    figures = measure("settle", "--tran", cases_file("tran_settle.dat"), "--after", case.SETTLE_AFTER_S,
                      "--tail", 10e-6, "--band", 20e-3)
    slow = settle_time(*case.SETTLE_OUTN, band=20e-3)
    assert figures["settle_us"] == pytest.approx(slow * 1e6, abs=0.05)


def test_settle_refusals():
    path = cases_file("tran_settle.dat")
    refuse("settle", "--tran", path, "--after", 10e-6, "--tail", 55e-6, reason="not steady")
    refuse("settle", "--tran", path, "--after", 80e-6, "--tail", 10e-6, reason="outside the run")
    refuse("settle", "--tran", path, "--after", 65e-6, "--tail", 10e-6, reason="begins before")
    refuse("settle", "--tran", path, "--after", 10e-6, "--tail", 10e-6, "--band", 0, reason="above 0")


def test_settle_periodic_waveform():
    figures = measure("settle", "--tran", cases_file("tran_settle_periodic.dat"), "--after",
                      case.SETTLE_AFTER_S, "--tail", 20e-6, "--period", case.PERIODIC_PERIOD_S,
                      "--harmonics", 3)
    slow = max(settle_time(*case.SETTLE_OUTP), settle_time(*case.SETTLE_OUTN))
    assert figures["settle_us"] == pytest.approx(slow * 1e6, abs=0.1)
    largest = max(abs(case.SETTLE_OUTP[2]), abs(case.SETTLE_OUTN[2]))
    assert figures["final_offset_mv"] == pytest.approx(largest * 1e3, abs=0.01)


def test_settle_periodic_refusals():
    path = cases_file("tran_settle_periodic.dat")
    common = ["--tran", path, "--after", case.SETTLE_AFTER_S, "--harmonics", 3]
    refuse("settle", *common, "--tail", 15e-6, "--period", 10e-6, reason="whole number")
    refuse("settle", *common, "--tail", 40e-6, "--period", 10e-6, reason="not periodic")
    refuse("settle", *common, "--tail", 20e-6, "--period", 7e-6, reason="not")


def test_settle_periodic_needs_the_sine_taken_out():
    # the constant-final mode sees the sine as movement
    refuse("settle", "--tran", cases_file("tran_settle_periodic.dat"), "--after", case.SETTLE_AFTER_S,
           "--tail", 20e-6, reason="not steady")


def test_settle_never_settles_fails(tmp_path):
    table = ngdata.read(cases_file("tran_settle.dat"))
    outn = table.column("v(outn)").copy()
    outn[-1] += 0.05
    path = tmp_path / "late.dat"
    path.write_text(case.table(["time", "v(outp)", "v(outn)", "v(vcm)"],
                               [table.scale, table.column("v(outp)"), outn, table.column("v(vcm)")]))
    refuse("settle", "--tran", path, "--after", 10e-6, "--tail", 1e-6, "--steady", 0.1, reason="outside the band")


# gain, worst error without sign

def test_gain_tran_magnitude_drops_sign():
    figures = measure("gain", "--tran", cases_file("tran_gain.dat"), "--freq", case.TRAN_FREQ_HZ,
                      *TRAN_WINDOWS, "--magnitude")
    assert figures["err_db"] == pytest.approx(0.25, abs=1e-4)
    assert figures["err_db_code0"] == pytest.approx(-0.25, abs=1e-4)


def test_gain_ac_magnitude_fails():
    refuse("gain", "--ac", cases_file("ac_band.dat"), "--code", 3, "--magnitude", reason="--tran")


# offset and mismatch pass from a transient

MC_ARGUMENTS = ["--freq", case.TRAN_FREQ_HZ, "--window", *case.MC_WINDOW, "--code", 3]


def test_offset_tran_known():
    figures = measure("offset", "--tran", cases_file("tran_mc.dat"), *MC_ARGUMENTS)
    expected = (case.MC_OUTP_OFFSET_V - case.MC_OUTN_OFFSET_V) * 1e3
    assert figures["offset_mv"] == pytest.approx(expected, abs=1e-3)
    assert figures["err_db"] == pytest.approx(case.MC_ERROR_DB, abs=1e-4)
    assert figures["pass"] == 1


def test_offset_tran_swapped_sides():
    figures = measure("offset", "--tran", cases_file("tran_mc.dat"), *MC_ARGUMENTS,
                      "--outp", "v(outn)", "--outn", "v(outp)")
    expected = (case.MC_OUTN_OFFSET_V - case.MC_OUTP_OFFSET_V) * 1e3
    assert figures["offset_mv"] == pytest.approx(expected, abs=1e-3)


def test_offset_tran_tight_limit_fails_pass():
    figures = measure("offset", "--tran", cases_file("tran_mc.dat"), *MC_ARGUMENTS,
                      "--max-offset-mv", 5)
    assert figures["pass"] == 0


@pytest.mark.parametrize("extra, reason", [
    (["--window", 100e-6, 150e-6], "whole number of periods"),
    (["--ac", "x.dat"], "drop --ac"),
])
def test_offset_tran_refusals(extra, reason):
    arguments = ["--tran", cases_file("tran_mc.dat"), "--freq", case.TRAN_FREQ_HZ, "--code", 3]
    if extra[0] != "--window":
        arguments += ["--window", *case.MC_WINDOW]
    refuse("offset", *arguments, *extra, reason=reason)


def test_offset_tran_missing_file_fails():
    refuse("offset", "--tran", "tests/cases/missing.dat", *MC_ARGUMENTS)


def test_offset_window_without_tran_fails():
    refuse("offset", "--values", 0.6, 0.6, "--window", 0, 1e-4, reason="--tran")


# settle, figure name

def test_settle_figure_name():
    figures = measure("settle", "--tran", cases_file("tran_settle.dat"), "--after",
                      case.SETTLE_AFTER_S, "--tail", 10e-6, "--figure", "recover_us")
    assert "recover_us" in figures and "settle_us" not in figures
