"""Layout rule figure tests."""
import pathlib
import subprocess
import sys

import pytest

import klayout.db as kdb

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))

import layout_rules  # noqa: E402


# helpers

def write(path, shapes, cell_name="probe"):
    """GDS with boxes given in um: {(layer, datatype): [(x1, y1, x2, y2), ...]}."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            cell.shapes(index).insert(kdb.DBox(*box))
    layout.write(str(path))
    return path


def run(path, *extra):
    command = [sys.executable, "measure/layout_rules.py", str(path), *extra]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


def tie(x1, x2):
    """Contacted substrate tie from x1 to x2, 2 um tall."""
    return {layout_rules.ACTIV: [(x1, 0, x2, 2)], layout_rules.PSD: [(x1, 0, x2, 2)],
            layout_rules.CONT: [(x1 + 0.1, 0.5, x1 + 0.26, 0.66)]}


def merge(*groups):
    shapes = {}
    for group in groups:
        for layer, boxes in group.items():
            shapes.setdefault(layer, []).extend(boxes)
    return shapes


# latch-up distance

def test_latchup_one_tie(tmp_path):
    # N+ from 0 to 2 um, tie from 10 um: the far corner (0, 0) is 10 um away
    shapes = merge({layout_rules.ACTIV: [(0, 0, 2, 2)]}, tie(10, 11))
    _, figures = run(write(tmp_path / "one.gds", shapes))
    assert figures["lub_um"] == pytest.approx(10.0, abs=0.03)


@pytest.mark.parametrize("left, right", [((-5, -4), (10, 11)), ((10, 11), (-5, -4))])
def test_latchup_nearest_tie_counts(tmp_path, left, right):
    # ties at -4 and 10 um: the point x = 2 is 6 um from the left one, the farthest
    shapes = merge({layout_rules.ACTIV: [(0, 0, 2, 2)]}, tie(*left), tie(*right))
    _, figures = run(write(tmp_path / "two.gds", shapes))
    assert figures["lub_um"] == pytest.approx(6.0, abs=0.03)


def test_latchup_ignores_active_in_a_well(tmp_path):
    # N+ inside a well is a well tie, not an NMOS area
    shapes = merge({layout_rules.ACTIV: [(0, 0, 2, 2), (40, 0, 42, 2)],
                    layout_rules.NWELL: [(39, -1, 43, 3)]}, tie(10, 11))
    _, figures = run(write(tmp_path / "well.gds", shapes))
    assert figures["lub_um"] == pytest.approx(10.0, abs=0.03)


def test_latchup_too_far_fails(tmp_path):
    shapes = merge({layout_rules.ACTIV: [(0, 0, 2, 2)]}, tie(25, 26))
    result, figures = run(write(tmp_path / "far.gds", shapes))
    assert result.returncode != 0
    assert figures == {}
    assert "MISSED" in result.stderr


def test_latchup_uncontacted_tie_does_not_count(tmp_path):
    shapes = merge({layout_rules.ACTIV: [(0, 0, 2, 2), (10, 0, 11, 2)],
                    layout_rules.PSD: [(10, 0, 11, 2)]})
    result, _ = run(write(tmp_path / "bare.gds", shapes))
    assert result.returncode != 0
    assert "no substrate tie" in result.stderr


# wide-line space

def test_space_beside_wide_metal1(tmp_path):
    metal = layout_rules.METALS["Metal1"]
    shapes = merge(tie(-3, -2), {layout_rules.ACTIV: [(-6, 0, -5, 2)], metal: [
        (0, 0, 1, 5),          # wide line, 1 um
        (1.25, 0, 1.45, 5),    # narrow neighbour 0.25 um away, 5 um run
        (20, 0, 20.2, 5),      # two narrow lines 0.18 um apart: not beside a wide one
        (20.38, 0, 20.58, 5),
    ]})
    _, figures = run(write(tmp_path / "metal.gds", shapes))
    assert figures["metal1_wide0.3_space_um"] == pytest.approx(0.25, abs=1e-3)


@pytest.mark.parametrize("near, far", [(0.5, 0.7), (0.7, 0.5)])
def test_space_takes_the_smaller_side(tmp_path, near, far):
    metal = layout_rules.METALS["Metal2"]
    shapes = merge(tie(-3, -2), {layout_rules.ACTIV: [(-6, 0, -5, 2)], metal: [
        (0, 0, 1, 5), (1 + near, 0, 1.3 + near, 5), (-0.3 - far, 0, -far, 5),
    ]})
    _, figures = run(write(tmp_path / "sides.gds", shapes))
    assert figures["metal2_wide0.39_space_um"] == pytest.approx(0.5, abs=1e-3)


def test_space_short_run_not_counted(tmp_path):
    # a neighbour that runs beside the wide line for 0.5 um only
    metal = layout_rules.METALS["Metal1"]
    shapes = merge(tie(-3, -2), {layout_rules.ACTIV: [(-6, 0, -5, 2)], metal: [
        (0, 0, 1, 5), (1.25, 0, 1.45, 0.5),
    ]})
    result, figures = run(write(tmp_path / "short.gds", shapes))
    assert result.returncode == 0, result.stderr
    assert "metal1_wide0.3_space_um" not in figures


def test_space_too_close_fails(tmp_path):
    metal = layout_rules.METALS["Metal1"]
    shapes = merge(tie(-3, -2), {layout_rules.ACTIV: [(-6, 0, -5, 2)], metal: [
        (0, 0, 1, 5), (1.2, 0, 1.4, 5),
    ]})
    result, _ = run(write(tmp_path / "close.gds", shapes))
    assert result.returncode != 0
    assert "MISSED" in result.stderr


# bad input

def test_missing_file_fails(tmp_path):
    result, figures = run(tmp_path / "none.gds")
    assert result.returncode != 0 and figures == {}
    assert "cannot read" in result.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a layout")
    result, figures = run(path)
    assert result.returncode != 0 and figures == {}


def test_no_activ_fails(tmp_path):
    shapes = {layout_rules.METALS["Metal1"]: [(0, 0, 1, 1)]}
    result, _ = run(write(tmp_path / "metal_only.gds", shapes))
    assert result.returncode != 0
    assert "no Activ" in result.stderr
