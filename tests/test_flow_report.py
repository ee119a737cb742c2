"""flow/report.tcl on reports and logs that the flow wrote (tests/cases/flow_reports)."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "flow_reports"
FILES = ["odilc_slow.rpt", "odilc_fast.rpt", "odilc_slow.sdc", "odilc_fast.sdc", "5_2_route.log"]


def report(folder):
    run = subprocess.run(["tclsh", str(ROOT / "flow" / "report.tcl"), str(folder), str(folder)],
                         capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    return run.returncode, figures


@pytest.fixture
def folder(tmp_path):
    for name in FILES:
        shutil.copy(CASES / name, tmp_path / name)
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_known_answer():
    status, figures = report(CASES)
    assert status == 0
    assert figures == {"slow_setup_slack_ns": "-0.283", "slow_hold_slack_ns": "0.580",
                       "fast_setup_slack_ns": "6.231", "fast_hold_slack_ns": "0.140", "derate_pct": "5.00",
                       "route_violations": "0", "antenna_violations": "0", "area_um2": "139966"}


def test_swapped_corners_fail(folder):
    (folder / "odilc_slow.rpt").write_text((CASES / "odilc_fast.rpt").read_text())
    (folder / "odilc_fast.rpt").write_text((CASES / "odilc_slow.rpt").read_text())
    assert report(folder) == (1, {})


@pytest.mark.parametrize("corner, early, late, expected", [
    ("slow", "0.9700", "1.0500", "3.00"), ("slow", "0.9500", "1.0200", "2.00"),
    ("fast", "0.9700", "1.0500", "3.00"), ("fast", "0.9500", "1.0200", "2.00"),
])
def test_least_derate_wins(folder, corner, early, late, expected):
    edit(folder / f"odilc_{corner}.sdc", "-early 0.9500", f"-early {early}")
    edit(folder / f"odilc_{corner}.sdc", "-late 1.0500", f"-late {late}")
    status, figures = report(folder)
    assert status == 0 and figures["derate_pct"] == expected


def test_derate_on_one_kind_only_fails(folder):
    edit(folder / "odilc_fast.sdc", "set_timing_derate -late 1.0500", "set_timing_derate -cell_delay -late 1.0500")
    assert report(folder) == (1, {})


def test_last_route_count_is_taken(folder):
    with open(folder / "5_2_route.log", "a") as log:
        log.write("[INFO DRT-0199]   Number of violations = 3.\n")
    status, figures = report(folder)
    assert status == 0 and figures["route_violations"] == "3"


def test_antenna_count_is_taken(folder):
    edit(folder / "5_2_route.log", "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n"
         "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.",
         "[INFO ANT-0002] Found 2 net violations.\n[INFO ANT-0001] Found 3 pin violations.")
    status, figures = report(folder)
    assert status == 0 and figures["antenna_violations"] == "2"


@pytest.mark.parametrize("name", FILES)
def test_missing_report_fails(folder, name):
    (folder / name).unlink()
    assert report(folder) == (1, {})


@pytest.mark.parametrize("name, old, new", [
    ("odilc_slow.rpt", "worst slack max -0.283", "worst slack max -0.2.83"),
    ("odilc_fast.rpt", "worst slack min 0.140\n", ""),
    ("odilc_fast.rpt", "worst slack max 6.231\n", "worst slack max 6.231\nworst slack max 1.000\n"),
    ("odilc_slow.rpt", "die 374.120 x 374.120 um", "die 374.120 um"),
    ("odilc_slow.sdc", "set_timing_derate -late 1.0500\n", ""),
    ("odilc_fast.sdc", "-early 0.9500", "-early {0.95"),
    ("5_2_route.log", "Complete detail routing", "Complete pin access"),
    ("5_2_route.log", "[INFO ANT-0001]", "[INFO ANT-9999]"),
    ("5_2_route.log", "Number of violations", "Number of warnings"),
])
def test_garbled_report_fails(folder, name, old, new):
    edit(folder / name, old, new)
    assert report(folder) == (1, {})
