"""The cp_master_mirror fault's pump current, measured with the fault applied, must fail the bandwidth row."""

import sys
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import loop  # noqa: E402

CASE = tomllib.loads((ROOT / "tests" / "cases" / "cp_master_mirror_tt.toml").read_text())
LIMITS = tomllib.loads((ROOT / "signoff" / "odilc.limits.toml").read_text())


def row(name):
    rows = [spec for spec in LIMITS["spec"] if spec["name"] == name]
    assert len(rows) == 1
    return rows[0]


def band_loop(band):
    return loop.Loop(icp=band["icp_ua"] * 1e-6, kvco=band["kvco_mhz_per_v"] * 1e6, r1=CASE["r1_kohm"] * 1e3,
                     c1=CASE["c1_pf"] * 1e-12, c2=band["c2_pf"] * 1e-12, n=32, f_ref=150e6,
                     delay=CASE["delay_ns"] * 1e-9)


@pytest.mark.parametrize("band", CASE["band"], ids=lambda band: f"{band['target_ghz']}GHz")
def test_cp_master_mirror_fails_the_bandwidth_row(band):
    limits = row("bandwidth")
    assert limits["figure"] == "model.bw_mhz"
    healthy = band_loop(band)
    faulted = replace(healthy, icp=band["icp_fault_ua"] * 1e-6)
    assert band["icp_fault_ua"] < 0.6 * band["icp_ua"]
    assert limits["min"] <= loop.bandwidth(healthy) / 1e6 <= limits["max"]
    assert not limits["min"] <= loop.bandwidth(faulted) / 1e6 <= limits["max"]
