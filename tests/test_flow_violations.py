"""Flow violation count tests."""
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run(route_drc, metrics, lyrdb, antenna="drc_clean.lyrdb"):
    command = [sys.executable, "flow/violations.py", "--route-drc", str(CASES / route_drc),
               "--route-metrics", str(CASES / metrics), "--lyrdb", str(CASES / lyrdb),
               "--antenna-lyrdb", str(CASES / antenna)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)


def count(*files):
    result = run(*files)
    assert result.returncode == 0, result.stderr
    figures = [line for line in result.stdout.splitlines() if line.startswith("violations = ")]
    assert len(figures) == 1, result.stdout
    return int(figures[0].split(" = ")[1]), result.stdout


def refuse(*files, reason):
    result = run(*files)
    assert result.returncode != 0, result.stdout
    assert "violations = " not in result.stdout, "a refused count printed a figure"
    assert reason in result.stderr, result.stderr
    assert "Traceback" not in result.stderr, result.stderr


# counts

def test_clean():
    assert count("route_drc_empty.rpt", "route_metrics_zero.json", "drc_clean.lyrdb")[0] == 0


def test_router_report_of_a_real_run():
    total, text = count("route_drc_one.rpt", "route_metrics_one.json", "drc_clean.lyrdb")
    assert total == 1
    assert "detailed routing 1, antenna nets 0, KLayout DRC 0, kit antenna deck 0" in text


def test_every_source_adds():
    total, text = count("route_drc_two.rpt", "route_metrics_two.json", "drc_three.lyrdb",
                        "antenna_one.lyrdb")
    assert "detailed routing 2, antenna nets 1, KLayout DRC 3, kit antenna deck 1" in text
    assert total == 7


def test_antenna_deck_by_rule():
    total, text = count("route_drc_empty.rpt", "route_metrics_zero.json", "drc_clean.lyrdb",
                        "antenna_one.lyrdb")
    assert total == 1
    assert "antenna rule Ant.b_Metal2: 1" in text


def test_markers_by_rule():
    _, text = count("route_drc_empty.rpt", "route_metrics_zero.json", "drc_three.lyrdb")
    assert "rule M1.b: 2" in text and "rule V1.a: 1" in text


def test_multiplicity_counts():
    assert count("route_drc_empty.rpt", "route_metrics_zero.json", "drc_multiple.lyrdb")[0] == 2


# refusals

@pytest.mark.parametrize("files, reason", [
    (("route_drc_one.rpt", "route_metrics_zero.json", "drc_clean.lyrdb"),
     "router report lists 1 violations, its metrics 0"),
    (("route_drc_empty.rpt", "route_metrics_one.json", "drc_clean.lyrdb"),
     "router report lists 0 violations, its metrics 1"),
    (("route_drc_garbled.rpt", "route_metrics_one.json", "drc_clean.lyrdb"),
     "line not understood"),
    (("route_drc_empty.rpt", "route_metrics_no_antenna.json", "drc_clean.lyrdb"),
     "no count detailedroute__antenna__violating__nets"),
    (("route_drc_empty.rpt", "drc_clean.lyrdb", "drc_clean.lyrdb"), "not JSON"),
    (("route_drc_empty.rpt", "route_metrics_zero.json", "drc_truncated.lyrdb"),
     "not a report database"),
    (("route_drc_empty.rpt", "route_metrics_zero.json", "drc_no_items.lyrdb"),
     "no items in the report database"),
    (("route_drc_absent.rpt", "route_metrics_zero.json", "drc_clean.lyrdb"), "No such file"),
    (("route_drc_empty.rpt", "route_metrics_absent.json", "drc_clean.lyrdb"), "No such file"),
    (("route_drc_empty.rpt", "route_metrics_zero.json", "drc_absent.lyrdb"), "No such file"),
    (("route_drc_empty.rpt", "route_metrics_zero.json", "drc_clean.lyrdb",
      "drc_truncated.lyrdb"), "not a report database"),
    (("route_drc_empty.rpt", "route_metrics_zero.json", "drc_clean.lyrdb",
      "antenna_absent.lyrdb"), "No such file"),
])
def test_refused(files, reason):
    refuse(*files, reason=reason)
