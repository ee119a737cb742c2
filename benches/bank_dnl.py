#!/usr/bin/env python3
"""Post script of the bank deck: step uniformity from the printed capacitances."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import bank  # noqa: E402

folder = os.environ.get("SIGNOFF_DIR")
if not folder:
    sys.exit("SIGNOFF_DIR is not set")
values = bank.capacitances((Path(folder) / "run.log").read_text())
unit_steps = bank.steps(values)

print(f"step_dnl_pct = {bank.step_dnl_pct(values):.4g}")
print(f"c_code0_ff = {values[0]:.5g}")
print(f"c_code16_ff = {values[-1]:.5g}")
print(f"mean_step_ff = {(values[-1] - values[0]) / 16:.5g}")
print(f"least_step_ff = {min(unit_steps):.5g}")
print(f"largest_step_ff = {max(unit_steps):.5g}")
