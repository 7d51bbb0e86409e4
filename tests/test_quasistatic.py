"""Quasi-static leak script tests."""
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

import make_cases as case  # noqa: E402
import ngdata  # noqa: E402
import quasistatic  # noqa: E402


# Synthetic fixture tables from an analytic leak stack:
#   ilp = Fp(gp - outn) + Ig,  iln = Fn(gn - outp) + Ig
#   outp = 0.6 + vout / 2,  outn = 0.6 - vout / 2,  vd = vout / 1000
# F is positive when the gate is above the output. Open-loop gain +1000:
# outp rises with gp, so the Cf from gp to outn feeds back negatively.
GAIN = 1000.0
VCM = 0.6
ISAT = 10e-12
CF = 1e-12
SOFT_V = 2 * 0.03
SHARP_V = 1e-3
LEVELS = [0.35, 0.40, 0.45, 0.50, 0.55, 0.60, 0.65, 0.70, 0.75, 0.80, 0.85]
# gate minus output, per volt of vout
SIDE = 0.5 + 0.5 / GAIN
# sum of 1/k^4 over odd k from 3: a square wave's harmonics
SQUARE_TAIL = math.pi**4 / 96 - 1


def soft(isat=ISAT):
    return lambda v: isat * numpy.tanh(v / SOFT_V)


def sharp(above=ISAT, below=ISAT):
    return lambda v: numpy.where(v > 0, above, below) * numpy.tanh(v / SHARP_V)


def stack(path, leak_p, leak_n, ig=0.0, levels=LEVELS, span=1.1, points=2201, fold=None, descending=False,
          sweep=False, halves=None):
    """Write a fixture table; fold turns outp - outn back above that level, sweep adds v-sweep.

    halves = (start, second) writes each level as two half-sweeps out from vout = start, the
    second beginning at vout = second, as the bench writes them from a shared start.
    """
    vout = numpy.linspace(-span, span, points)
    if descending:
        vout = vout[::-1]
    if halves is not None:
        start, second = halves
        vout = numpy.concatenate([numpy.linspace(start, -span, points // 2 + 1),
                                  numpy.linspace(second, span, points // 2 + 1)])
    vd = vout / GAIN
    columns = [[] for _ in quasistatic.COLUMNS]
    for level in levels:
        gp, gn = level + vd / 2, level - vd / 2
        out = vout if fold is None else numpy.where(vout > fold, 2 * fold - vout, vout)
        outp, outn = VCM + out / 2, VCM - out / 2
        ilp = leak_p(gp - outn) + ig
        iln = leak_n(gn - outp) + ig
        block = [vd, level + 0 * vd, outp, outn, ilp, iln, CF + 0 * vd]
        for column, values in zip(columns, block):
            column.append(values)
    names, columns = quasistatic.COLUMNS, [numpy.concatenate(column) for column in columns]
    if sweep:
        # as ngspice's wrdata writes it after dc
        names, columns = ["v-sweep"] + names, [columns[0]] + columns
    path.write_text(case.table(names, columns))
    return path


def run(*arguments):
    command = [sys.executable, "measure/quasistatic.py", *map(str, arguments)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


def measure(*arguments):
    result, figures = run(*arguments)
    assert result.returncode == 0, result.stderr
    for line in result.stderr.splitlines():
        assert " = " not in line, line
    return figures


def refuse(*arguments, reason=""):
    result, _ = run(*arguments)
    assert result.returncode != 0, result.stdout
    assert result.stdout.strip() == "", "a failed measurement printed a figure"
    assert reason in result.stderr, result.stderr
    assert "Traceback" not in result.stderr, result.stderr


def written(path):
    table = ngdata.read(path)
    return {"vpp": table.scale, **table.columns}


def square_thd_dbc(peak, hz):
    """Both gates draw +/-ISAT square waves in opposition."""
    third = 8 * ISAT / (math.pi * 2 * math.pi * hz * CF * peak)
    return 20 * math.log10(third * math.sqrt(SQUARE_TAIL))


# 1. symmetric, no gate current

def test_symmetric_stays_put(tmp_path):
    table = stack(tmp_path / "soft.dat", soft(), soft())
    figures = measure("--table", table)
    assert figures["offset0_mv"] == pytest.approx(0, abs=1e-4)
    assert figures["offset_mv"] == pytest.approx(0, abs=1e-4)
    assert figures["shift_mv"] == pytest.approx(0, abs=1e-4)
    assert figures["offset_ok"] == 1
    assert set(figures) == {"offset0_mv", "offset_mv", "offset_ok", "shift_mv", "thd1k_dbc", "thd100_dbc"}


# 2. gate current against a sharp leak

@pytest.mark.parametrize("share", [0.5, -0.5, 0.2])
def test_gate_shift_follows_arcsine(share, tmp_path):
    ig = share * ISAT
    rest = VCM + SHARP_V * math.atanh(-share)
    table = stack(tmp_path / "sharp.dat", sharp(), sharp(), ig=ig, levels=LEVELS + [rest])
    out = tmp_path / "sweep.dat"
    figures = measure("--table", table, "--write", out)
    per_side = 0.6 / 2
    moved = per_side * math.sin(math.pi / 2 * share)
    assert figures["shift_mv"] == pytest.approx(1e3 * abs(moved), rel=0.02)
    # exact: the gate sits at -SIDE * A * sin(...) from a rest of SHARP_V * atanh(-share);
    # linear interpolation over 50 mV vgc blocks costs up to 0.6 %
    exact = -SIDE * 0.6 * math.sin(math.pi / 2 * share) - (rest - VCM)
    assert figures["shift_mv"] == pytest.approx(1e3 * abs(exact), rel=0.01)
    assert figures["offset0_mv"] == pytest.approx(0, abs=1e-3)
    assert figures["offset_mv"] == pytest.approx(0, abs=1e-2)
    # drawn out of the gate: the gate moves below the output
    sweep = written(out)
    full = list(sweep["vpp"]).index(1.2)
    for name in ("shift_gp_mv", "shift_gn_mv"):
        assert sweep[name][full] == pytest.approx(1e3 * exact, rel=0.01)
        assert numpy.sign(sweep[name][full]) == -numpy.sign(share)


# 3. leak stronger one way on one side

@pytest.mark.parametrize("side", ["gp", "gn"])
@pytest.mark.parametrize("imbalance", [0.2, -0.1])
def test_offset_from_unequal_saturation(side, imbalance, tmp_path):
    above, below = ISAT * (1 + imbalance / 2), ISAT * (1 - imbalance / 2)
    uneven, even = sharp(above, below), sharp()
    leaks = (uneven, even) if side == "gp" else (even, uneven)
    table = stack(tmp_path / "uneven.dat", *leaks)
    out = tmp_path / "sweep.dat"
    figures = measure("--table", table, "--write", out)
    per_side = 0.6 / 2
    # gp above outn more than half the time pushes outn up: offset negative
    sign = -1 if side == "gp" else 1
    exact = sign * per_side * math.sin(math.pi / 2 * (above - below) / (above + below))
    assert figures["offset_mv"] == pytest.approx(1e3 * exact, rel=0.01)
    assert figures["offset_mv"] == pytest.approx(1e3 * sign * math.pi * per_side / 4 * imbalance, rel=0.02)
    assert figures["offset0_mv"] == pytest.approx(0, abs=1e-3)
    assert figures["offset_ok"] == int(abs(1e3 * exact) <= 30)
    # both gates follow half the offset; the gate on the uneven side's output most
    assert figures["shift_mv"] == pytest.approx(1e3 * abs(exact) * (0.5 + 1 / GAIN), rel=0.01)
    # gp - gn is the mean vd, the offset over the open-loop gain
    sweep = written(out)
    full = list(sweep["vpp"]).index(1.2)
    split = sweep["shift_gp_mv"][full] - sweep["shift_gn_mv"][full]
    assert split == pytest.approx(sweep["offset_mv"][full] / GAIN, rel=1e-3)


def test_offset_limit(tmp_path):
    table = stack(tmp_path / "uneven.dat", sharp(1.1 * ISAT, 0.9 * ISAT), sharp())
    assert measure("--table", table)["offset_ok"] == 0
    assert measure("--table", table, "--offset-limit", 50)["offset_ok"] == 1


# 4. THD of the square-wave leak

def test_square_wave_thd(tmp_path):
    table = stack(tmp_path / "sharp.dat", sharp(), sharp())
    figures = measure("--table", table, "--amps", 1.2)
    assert square_thd_dbc(0.6, 1e3) == pytest.approx(-61.7, abs=0.1)
    assert figures["thd1k_dbc"] == pytest.approx(square_thd_dbc(0.6, 1e3), abs=0.1)
    assert figures["thd100_dbc"] == pytest.approx(square_thd_dbc(0.6, 100), abs=0.1)
    assert figures["thd100_dbc"] - figures["thd1k_dbc"] == pytest.approx(20, abs=0.01)


def test_thd_figure_names(tmp_path):
    table = stack(tmp_path / "sharp.dat", sharp(), sharp())
    figures = measure("--table", table, "--amps", 1.2, "--freqs", 20, 10e3, 1500)
    assert figures["thd20_dbc"] == pytest.approx(square_thd_dbc(0.6, 20), abs=0.1)
    assert figures["thd10k_dbc"] == pytest.approx(square_thd_dbc(0.6, 10e3), abs=0.1)
    assert figures["thd1k5_dbc"] == pytest.approx(square_thd_dbc(0.6, 1500), abs=0.1)
    assert [quasistatic.frequency_label(hz) for hz in (1e3, 100, 20, 1e4, 2.5, 1e6)] == \
        ["1k", "100", "20", "10k", "2p5", "1meg"]


# 5. worst of the sweep

@pytest.mark.parametrize("amps", [[0.6, 0.3, 1.2], [1.2, 0.3, 0.6]], ids=["small in the middle", "reversed"])
def test_worst_amplitude(amps, tmp_path):
    table = stack(tmp_path / "sharp.dat", sharp(), sharp())
    out = tmp_path / "sweep.dat"
    figures = measure("--table", table, "--amps", *amps, "--write", out)
    sweep = written(out)
    assert list(sweep["vpp"]) == amps
    for vpp, level in zip(amps, sweep["thd1k_dbc"]):
        assert level == pytest.approx(square_thd_dbc(vpp / 2, 1e3), abs=0.1)
    assert figures["thd1k_dbc"] == pytest.approx(square_thd_dbc(0.15, 1e3), abs=0.1)
    assert figures["thd100_dbc"] == pytest.approx(square_thd_dbc(0.15, 100), abs=0.1)


@pytest.mark.parametrize("amps", [[0.1, 1.2, 0.4], [0.4, 1.2, 0.1]], ids=["large in the middle", "reversed"])
def test_worst_amplitude_soft(amps, tmp_path):
    # a soft leak is nearly linear for a small swing; the worst is not the smallest
    table = stack(tmp_path / "soft.dat", soft(), soft())
    out = tmp_path / "sweep.dat"
    figures = measure("--table", table, "--amps", *amps, "--write", out)
    sweep = written(out)
    levels = dict(zip(sweep["vpp"], sweep["thd1k_dbc"]))
    assert levels[0.1] < levels[0.4] - 3
    assert figures["thd1k_dbc"] == pytest.approx(max(levels.values()), abs=1e-4)
    assert figures["thd1k_dbc"] != pytest.approx(levels[0.1], abs=1)


def test_sweep_direction_and_scale_do_not_matter(tmp_path):
    up = stack(tmp_path / "up.dat", sharp(1.1 * ISAT, 0.9 * ISAT), sharp(), ig=0.1 * ISAT)
    down = stack(tmp_path / "down.dat", sharp(1.1 * ISAT, 0.9 * ISAT), sharp(), ig=0.1 * ISAT, descending=True,
                 sweep=True)
    first, second = measure("--table", up), measure("--table", down)
    for name in first:
        assert second[name] == pytest.approx(first[name], abs=1e-6), name


# 6. refusals

def test_missing_file_fails(tmp_path):
    refuse("--table", tmp_path / "none.dat", reason="cannot read")


@pytest.mark.parametrize("column", ["vd", "iln"])
def test_missing_column_fails(column, tmp_path):
    table = stack(tmp_path / "soft.dat", soft(), soft(), points=101, sweep=True)
    header, _, rest = table.read_text().partition("\n")
    table.write_text(header.replace(f" {column} ", f" {column}x") + "\n" + rest)
    refuse("--table", table, reason=f"no column '{column}'")


def test_garbled_number_fails(tmp_path):
    table = stack(tmp_path / "soft.dat", soft(), soft(), points=101)
    lines = table.read_text().splitlines(keepends=True)
    fields = lines[50].split()
    fields[4] = "1.2.3e-12"
    lines[50] = " ".join(fields) + "\n"
    table.write_text("".join(lines))
    refuse("--table", table, reason="not a number")


def test_single_block_fails(tmp_path):
    table = stack(tmp_path / "one.dat", soft(), soft(), levels=[0.6])
    refuse("--table", table, reason="need at least two")


def test_folded_block_fails(tmp_path):
    table = stack(tmp_path / "fold.dat", soft(), soft(), fold=0.9)
    refuse("--table", table, reason="not monotonic")


def test_amplitude_beyond_table_fails(tmp_path):
    table = stack(tmp_path / "uneven.dat", sharp(1.1 * ISAT, 0.9 * ISAT), sharp(), span=0.65)
    refuse("--table", table, "--full", 0.66, reason="does not fit")
    refuse("--table", table, "--amps", 1.4, reason="does not fit")
    # fits alone, but not with the offset of about -48 mV added
    refuse("--table", table, "--full", 0.62, "--amps", 0.6, reason="widen the vd sweep")


def test_no_steady_state_fails(tmp_path):
    table = stack(tmp_path / "drawn.dat", sharp(), sharp(), ig=2 * ISAT)
    refuse("--table", table, reason="both gate currents at zero")


def test_varying_cf_fails(tmp_path):
    table = stack(tmp_path / "soft.dat", soft(), soft(), points=101)
    lines = table.read_text().splitlines(keepends=True)
    fields = lines[20].split()
    fields[6] = "2.00000000e-12"
    lines[20] = " ".join(fields) + "\n"
    table.write_text("".join(lines))
    refuse("--table", table, reason="one capacitor")


@pytest.mark.parametrize("option", [["--full", 0], ["--amps", -0.3], ["--freqs", "nan"], ["--freqs", 1000, 1e3]])
def test_bad_options_fail(option, tmp_path):
    table = stack(tmp_path / "soft.dat", soft(), soft(), points=101)
    refuse("--table", table, *option)


def test_two_halves_read_as_one_sweep(tmp_path):
    one = stack(tmp_path / "one.dat", sharp(1.1 * ISAT, 0.9 * ISAT), sharp())
    two = stack(tmp_path / "two.dat", sharp(1.1 * ISAT, 0.9 * ISAT), sharp(), halves=(0.0, 0.0))
    first, second = measure("--table", one), measure("--table", two)
    for name in ("offset_mv", "shift_mv", "thd1k_dbc", "thd100_dbc"):
        assert second[name] == pytest.approx(first[name], abs=0.02), name


def test_halves_from_two_starts_fail(tmp_path):
    table = stack(tmp_path / "apart.dat", soft(), soft(), halves=(0.0, 0.05))
    refuse("--table", table, reason="nor in two halves")


class StepModel:
    """Stand-in model whose roots land outside the table after a step above 0.1 V."""

    scale = 1.0

    def __init__(self):
        self.steps = []

    def settle(self, amplitude, start):
        step = amplitude - start[0]
        self.steps.append(step)
        if step > 0.1:
            return numpy.array([amplitude, 9.0]), 0.0
        return numpy.array([amplitude, 0.6]), 0.0

    def inside(self, amplitude, point):
        return point[1] < 1.0


def test_long_step_outside_the_table_halves():
    model = StepModel()
    point = quasistatic.follow(model, 0.0, 0.6, numpy.array([0.0, 0.6]))
    assert point[1] == 0.6
    assert max(model.steps) > 0.1
    assert min(model.steps) <= 0.1
