"""Layout rule figure tests."""
import json
import os
import pathlib
import re
import subprocess
import sys

import pytest

import klayout.db as kdb

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))

import layout_rules  # noqa: E402


# kit rule values, typed here so that a wrong value in the script shows;
# rule_decks/sg13g2_tech_default.json keys in brackets, text in docs/main_rules.md
DECK = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
GRID_UM = 0.005  # drawing grid [grid], 3.1 offgrid
LU_B_UM = 20.0   # LU.b [LU_b]

# wide-line space: (metal, rule, wider than, run above, space, neighbour width), um;
# the neighbour is a narrow line at the layer's minimum width (M1.a, Mn.a, TM2.a)
WIDE = [
    ("Metal1", "M1.e", 0.3, 1.0, 0.22, 0.16),      # [M1_e_w, M1_e_cr, M1_e]
    ("Metal1", "M1.f", 10.0, 10.0, 0.6, 0.16),     # [M1_f_w, M1_f_cr, M1_f]
    ("Metal2", "M2.e", 0.39, 1.0, 0.24, 0.2),      # [Mn_e_w, Mn_e_cr, Mn_e]
    ("Metal2", "M2.f", 10.0, 10.0, 0.6, 0.2),      # [Mn_f_w, Mn_f_cr, Mn_f]
    ("Metal3", "M3.e", 0.39, 1.0, 0.24, 0.2),
    ("Metal3", "M3.f", 10.0, 10.0, 0.6, 0.2),
    ("Metal4", "M4.e", 0.39, 1.0, 0.24, 0.2),
    ("Metal4", "M4.f", 10.0, 10.0, 0.6, 0.2),
    ("Metal5", "M5.e", 0.39, 1.0, 0.24, 0.2),
    ("Metal5", "M5.f", 10.0, 10.0, 0.6, 0.2),
    ("TopMetal2", "TM2.bR", 5.0, 50.0, 5.0, 2.0),  # [TM2_bR_w, TM2_bR_cr, TM2_bR]
]
WIDE_IDS = [rule for _, rule, *_ in WIDE]
DECK_KEYS = {"M1.e": "M1_e", "M1.f": "M1_f", "TM2.bR": "TM2_bR"}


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


def probe_metal(metal, boxes):
    """Metal boxes beside a tied N+ area, so that LU.b is met."""
    return merge(tie(-3, -2), {layout_rules.ACTIV: [(-6, 0, -5, 2)], layout_rules.METALS[metal]: boxes})


def wide_pair(metal, width, length, space, neighbour):
    """A line 'width' wide, and a neighbour 'space' away beside it for 'length'."""
    height = 2 * length + 2
    return probe_metal(metal, [(0, 0, width, height),
                               (width + space, 1, width + space + neighbour, 1 + length)])


REPORT = re.compile(r"(\w+) beside lines wider than (\S+) um, run above (\S+) um: "
                    r"smallest space (\S+) um \(at least \S+\), (met|MISSED)$")


def space_reports(stderr):
    """{(metal, wider, run): (space, verdict)} from the progress lines."""
    found = {}
    for line in stderr.splitlines():
        match = REPORT.search(line)
        if match:
            metal, wider, length, space, verdict = match.groups()
            found[(metal, float(wider), float(length))] = (float(space), verdict)
    return found


def figure_name(metal, wider):
    return f"{metal.lower()}_wide{wider:g}_space_um"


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


def test_latchup_at_limit_met(tmp_path):
    # LU.b, at most 20 um: N+ edge x = 0 exactly 20 um from the tie
    shapes = merge({layout_rules.ACTIV: [(0, 0, 2, 2)]}, tie(LU_B_UM, LU_B_UM + 1))
    result, figures = run(write(tmp_path / "lub_in.gds", shapes))
    assert result.returncode == 0, result.stderr
    assert figures["lub_um"] == pytest.approx(LU_B_UM, abs=1e-6)


def test_latchup_one_grid_past_limit_fails(tmp_path):
    # LU.b: one drawing grid farther, 20.005 um
    shapes = merge({layout_rules.ACTIV: [(0, 0, 2, 2)]}, tie(LU_B_UM + GRID_UM, LU_B_UM + 1))
    result, figures = run(write(tmp_path / "lub_out.gds", shapes))
    assert result.returncode != 0 and figures == {}
    assert re.search(r"LU\.b: .*MISSED", result.stderr), result.stderr


def test_latchup_tie_in_well_does_not_count(tmp_path):
    # LU.b ties are pSD-PWell (ptap = pactiv.and(pwell), ihp-sg13g2.drc): p+ in
    # NWell 8 um away is a PMOS area; N+ at x = 2 is 17 um from the tie at -15
    shapes = merge({layout_rules.ACTIV: [(0, 0, 2, 2)], layout_rules.NWELL: [(9, -1, 12, 3)]},
                   tie(10, 11), tie(-16, -15))
    _, figures = run(write(tmp_path / "well_tie.gds", shapes))
    assert figures["lub_um"] == pytest.approx(17.0, abs=0.03)


def test_latchup_only_tie_in_well_fails(tmp_path):
    shapes = merge({layout_rules.ACTIV: [(0, 0, 2, 2)], layout_rules.NWELL: [(9, -1, 12, 3)]},
                   tie(10, 11))
    result, figures = run(write(tmp_path / "only_well_tie.gds", shapes))
    assert result.returncode != 0 and figures == {}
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


# wide-line space at each rule's limits, every metal

@pytest.mark.parametrize("metal, rule, wider, run_um, space, neighbour", WIDE, ids=WIDE_IDS)
def test_wide_space_one_grid_short_fails(tmp_path, metal, rule, wider, run_um, space, neighbour):
    # one grid wider, one grid longer, one grid closer than the rule: missed
    shapes = wide_pair(metal, wider + GRID_UM, run_um + GRID_UM, space - GRID_UM, neighbour)
    result, figures = run(write(tmp_path / "short_space.gds", shapes))
    assert result.returncode != 0 and figures == {}
    found = space_reports(result.stderr)
    assert found.get((metal, wider, run_um)) == (pytest.approx(space - GRID_UM, abs=1e-6), "MISSED"), \
        f"{rule}: {found}"


@pytest.mark.parametrize("metal, rule, wider, run_um, space, neighbour", WIDE, ids=WIDE_IDS)
def test_wide_space_at_rule_met(tmp_path, metal, rule, wider, run_um, space, neighbour):
    # one grid wider, one grid longer, space at the rule: met
    shapes = wide_pair(metal, wider + GRID_UM, run_um + GRID_UM, space, neighbour)
    result, figures = run(write(tmp_path / "at_space.gds", shapes))
    assert result.returncode == 0, result.stderr
    assert figures[figure_name(metal, wider)] == pytest.approx(space, abs=1e-6), rule


@pytest.mark.parametrize("metal, rule, wider, run_um, space, neighbour", WIDE, ids=WIDE_IDS)
def test_wide_space_line_at_width_not_counted(tmp_path, metal, rule, wider, run_um, space, neighbour):
    # a line exactly 'wider' wide is not wider than it
    shapes = wide_pair(metal, wider, run_um + GRID_UM, space - GRID_UM, neighbour)
    result, figures = run(write(tmp_path / "at_width.gds", shapes))
    assert result.returncode == 0, result.stderr
    assert figure_name(metal, wider) not in figures, rule


@pytest.mark.parametrize("metal, rule, wider, run_um, space, neighbour", WIDE, ids=WIDE_IDS)
def test_wide_space_run_at_limit_not_counted(tmp_path, metal, rule, wider, run_um, space, neighbour):
    # a parallel run exactly 'run above' long is not above it
    shapes = wide_pair(metal, wider + GRID_UM, run_um, space - GRID_UM, neighbour)
    result, figures = run(write(tmp_path / "at_run.gds", shapes))
    assert result.returncode == 0, result.stderr
    assert figure_name(metal, wider) not in figures, rule


def test_kit_values_in_tests_match_deck():
    # the table above against the kit's rule deck
    path = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / DECK
    assert path.is_file(), f"no kit deck at {path}"
    rules = json.loads(path.read_text())["drc_rules"]
    assert rules["grid"] == GRID_UM and rules["LU_b"] == LU_B_UM
    for _, rule, wider, run_um, space, _ in WIDE:
        key = DECK_KEYS.get(rule, "Mn_" + rule.split(".")[1])
        assert (rules[key + "_w"], rules[key + "_cr"], rules[key]) == (wider, run_um, space), rule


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
