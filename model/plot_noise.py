"""Phase noise at 2.4 GHz by source, from the files that a jitter estimate left in its run folder."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LABELS = {"ref": "reference (stated XO)", "pump": "pump", "r1": "R1", "divider": "divider and PFD",
          "osc": "oscillator", "tail_ref": "tail reference", "tail": "tail mirror", "total": "total"}


def read_figures(path):
    figures = {}
    for line in Path(path).read_text().splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name.strip()] = float(value)
    if "jitter_ps" not in figures:
        raise ValueError(f"{path} holds no jitter_ps")
    return figures


def read_table(path):
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise ValueError(f"{path} has no header")
    names = lines[0].lstrip("# ").split("  ")[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: garbled table")
    return {name.removesuffix("_dbc"): data[:, k] for k, name in enumerate(names)}


def draw(folder, output, run_name, prefix="jitter"):
    table = read_table(folder / f"{prefix}_phase_noise.txt")
    figures = read_figures(folder / f"{prefix}_figures.txt")
    freq = table.pop("frequency_hz")

    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    for name, values in table.items():
        style = {"color": "black", "linewidth": 2} if name == "total" else {"linewidth": 1.2}
        ax.semilogx(freq, values, label=LABELS.get(name, name), **style)
    ax.axvspan(10e3, 30e6, color="0.93", zorder=0)
    ax.set_xlabel("offset frequency (Hz)")
    ax.set_ylabel("L(f) at 2.4 GHz (dBc/Hz)")
    ax.set_ylim(max(np.min(table["total"]) - 40, -200), np.max(table["total"]) + 10)
    ax.set_title(f"{run_name}: {figures['jitter_ps']:.3f} ps rms, 10 kHz to 30 MHz (estimate)", fontsize=8)
    ax.grid(True, which="both", linewidth=0.3)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    fig.savefig(output)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="run folder of a jitter estimate")
    parser.add_argument("--name", required=True, help="the run, for the title (for example 'jitter bench, slow')")
    parser.add_argument("--prefix", default="jitter", help="the estimate's file prefix (for example jitter_4.80)")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "plots" / "phase_noise.png")
    args = parser.parse_args()
    draw(args.folder, args.output, args.name, args.prefix)
    return 0


if __name__ == "__main__":
    sys.exit(main())
