"""The typical-corner table of `make`: pending misses pass, other misses and crashes fail."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "table"


def table(results, pending, *benches):
    if shutil.which("tclsh") is None:
        pytest.fail("tclsh is not installed")
    run = subprocess.run(["tclsh", str(ROOT / "benches" / "table.tcl"), str(results),
                          str(CASES / "limits.toml"), str(pending), *benches],
                         capture_output=True, text=True)
    return run.returncode, run.stdout


def test_a_pending_miss_and_a_stretch_miss_pass():
    code, out = table(CASES, CASES / "pending", "osc", "model")
    assert code == 0, out
    assert "row temp_drift" in out and "(on the pending list)" in out
    assert "(stretch row, gates nothing)" in out
    assert "missed, on the pending list: temp_drift" in out
    assert "model    relock_us                1.6533" in out


def test_a_miss_off_the_pending_list_fails_and_is_named(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("odilc:spec:slack_*   the flow is not built yet\n")
    code, out = table(CASES, pending, "osc", "model")
    assert code == 1
    assert "missed, NOT on the pending list: temp_drift" in out


def test_a_crashed_bench_fails_even_with_its_rows_pending():
    code, out = table(CASES / "crash", CASES / "pending", "model")
    assert code == 1
    assert "benches that failed to run: model" in out


def test_a_bench_that_never_ran_fails(tmp_path):
    code, out = table(tmp_path, CASES / "pending", "loop")
    assert code == 1
    assert "no run" in out


def test_an_interrupted_log_without_its_exit_line_fails(tmp_path):
    text = (CASES / "osc.tt.txt").read_text().replace("exit 0\n", "")
    (tmp_path / "osc.tt.txt").write_text(text)
    code, out = table(tmp_path, CASES / "pending", "osc")
    assert code == 1
    assert "failed (exit none)" in out
