# Generates doc/plots/band_field_map.png, the linearity field map of the coarse bank.
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import band

INDUCTANCE = 1.2e-9
UNITS = 16
SPAN = (4.45e9, 5.20e9)
COVER = (4.70e9, 4.90e9)


def main(out=Path(__file__).resolve().parents[1] / "doc" / "plots" / "band_field_map.png"):
    chosen = band.pick_bank(INDUCTANCE, *SPAN, units=UNITS)
    c_fixed = np.linspace(0.5e-12, 1.1e-12, 241)
    unit = np.linspace(5e-15, 40e-15, 241)
    grid = band.field_map(INDUCTANCE, c_fixed, unit, UNITS)
    x, y = c_fixed * 1e12, unit * 1e15

    fig, ax = plt.subplots(figsize=(6.4, 4.8), dpi=100)

    # R-squared contours
    levels = [0.95, 0.97, 0.98, 0.99, 0.995, 0.998, 0.999]
    bounds = [0.9] + levels + [1.0]
    filled = ax.contourf(x, y, grid["r_squared"], levels=bounds, cmap="Blues",
                         norm=matplotlib.colors.BoundaryNorm(bounds, 256))
    lines = ax.contour(x, y, grid["r_squared"], levels=levels, colors="black", linewidths=0.4)
    ax.clabel(lines, fmt="%.3f", fontsize=7)
    fig.colorbar(filled, ax=ax, label="R-squared over the span, closed form")

    # span and cover edges
    ax.contour(x, y, grid["f_top"], levels=[COVER[1], SPAN[1]], colors=["orange", "red"], linestyles=["--", "-"])
    ax.contour(x, y, grid["f_bottom"], levels=[SPAN[0], COVER[0]], colors=["red", "orange"], linestyles=["-", "--"])

    ax.plot(chosen.c_fixed * 1e12, chosen.unit * 1e15, "r*", markersize=12)
    ax.annotate(f"C0 {chosen.c_fixed * 1e12:.3f} pF, unit {chosen.unit * 1e15:.1f} fF\n"
                f"R2 {chosen.r_squared:.4f} closed form, {chosen.r_squared_codes:.4f} over 17 codes",
                (chosen.c_fixed * 1e12, chosen.unit * 1e15), xytext=(0.52, 32), fontsize=8, color="black",
                arrowprops={"arrowstyle": "->", "color": "black"})

    ax.set_xlabel("fixed capacitance at code 0 (pF)")
    ax.set_ylabel("unit step (fF)")
    ax.set_title(f"L = {INDUCTANCE * 1e9:.1f} nH, {UNITS} units: span 4.45 to 5.20 GHz (red), "
                 "cover 4.70 to 4.90 GHz (orange)", fontsize=8)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
