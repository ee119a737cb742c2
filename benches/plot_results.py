"""Generates doc/plots/tuning_curves.png and doc/plots/lock_transient.png from a signoff run's bench folders."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build" / "signoff" / "odilc" / "spec"
PLOTS = ROOT / "doc" / "plots"
ROW = re.compile(r"^\s*(\d+):\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)\s*$")


def tuning_table(log):
    rows = [ROW.match(line) for line in log.read_text().splitlines()]
    table = np.array([[float(x) for x in row.groups()] for row in rows if row])
    if table.shape != (17, 4):
        raise ValueError(f"{log} holds no 17-code tuning table")
    return table


def tuning_curves(run):
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner, colour in (("slow", "tab:blue"), ("tt", "tab:green"), ("fast", "tab:red")):
        table = tuning_table(run / "osc" / corner / "command.log")
        for column, style in ((1, ":"), (2, "-"), (3, "--")):
            axes.plot(table[:, 0], table[:, column], style, color=colour,
                      label=f"{corner}" if column == 2 else None)
    axes.axhspan(4.70, 4.90, color="0.85", zorder=0)
    axes.set_xlabel("band code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("osc bench, extracted bank: vctrl 0.45 V dotted, 0.85 V solid, 1.25 V dashed", fontsize=9)
    axes.legend()
    figure.tight_layout()
    figure.savefig(PLOTS / "tuning_curves.png")


def lock_transient(run):
    data = np.loadtxt(run / "loop" / "tt" / "phase_error.txt", ndmin=2)
    if data.shape[1] != 3 or data.shape[0] < 20:
        raise ValueError("phase_error.txt is not a loop run's record")
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.plot(data[:, 0] * 1e9, data[:, 1] * 1e12, ".-", label="transistors")
    axes.plot(data[:, 0] * 1e9, data[:, 2] * 1e12, "--", label="model")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("feedback less reference (ps)")
    axes.set_title("loop bench at tt, whole transistor deck: 30 ps step")
    axes.legend()
    figure.tight_layout()
    figure.savefig(PLOTS / "lock_transient.png")


if __name__ == "__main__":
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else RUN
    PLOTS.mkdir(parents=True, exist_ok=True)
    tuning_curves(run)
    lock_transient(run)
