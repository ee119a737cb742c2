"""Oscillator tuning runs at one band: frequency against vctrl and the varactor gates' charge."""

import copy
from pathlib import Path

import numpy as np

from model import lockrun, measure, ngspice

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "settle_osc.sp"
COIL = ROOT / "netlist" / "coil.spice"
STEP_V = 0.02
T_STEP = 8e-9


def run(folder, header, netlist, band, volts):
    """One deck over the control voltages; a point for each."""
    lines = DECK.read_text().splitlines()
    loop_line = [k for k, line in enumerate(lines) if line.strip().startswith("foreach v ")]
    if len(loop_line) != 1:
        raise RuntimeError(f"{DECK.name} must hold exactly one voltage loop")
    lines[loop_line[0]] = "foreach v " + " ".join(f"{v:.4f}" for v in volts)
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}", f".include {COIL}"] + lines[1:])
    text = ngspice.set_params(text, {"code": band, "dv": STEP_V, "t_step": T_STEP})

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / DECK.name
    deck.write_text(text)
    ngspice.run(deck, cwd=folder, log=folder / "settle_osc.log")
    return [point(folder / f"tune_{v:.4f}.txt", v) for v in volts]


def point(path, volts):
    """Frequencies before and after the step, and the varactor charge per volt of it."""
    data = ngspice.read_wrdata(path, ["time", "vp", "vn", "ictrl"])
    t, tank, current = data["time"], data["vp"] - data["vn"], data["ictrl"]
    rises = measure.crossings(t, tank, 0.0, "rise")
    before = rises[(rises > T_STEP - 2.5e-9) & (rises < T_STEP)]
    after = rises[rises > T_STEP + 1e-9]
    if before.size < 5 or after.size < 5:
        raise ValueError(f"{path.name}: too few tank cycles")
    f_before = (before.size - 1) / (before[-1] - before[0])
    f_after = (after.size - 1) / (after[-1] - after[0])

    # charge over whole tank cycles across the step, less the leakage of whole cycles before it
    start, stop = before[-3], after[2]
    base = lockrun.window_average(t, current, start, start - before[0])
    charge = (lockrun.window_average(t, current, stop, stop - start) - base) * (stop - start)
    return {"v": volts, "f": f_before, "f_step": f_after, "c_var": abs(charge) / STEP_V}


class Fit:
    """Behavioural oscillator: f(v) - f_lock as a cubic in u = v - v_lock."""

    def __init__(self, points, f_lock, latency):
        volts = np.array([p["v"] for p in points] + [p["v"] + STEP_V for p in points])
        freqs = np.array([p["f"] for p in points] + [p["f_step"] for p in points])
        guess, _ = lockrun.lock_point(volts, freqs, f_lock, reach=0.0)
        cubic = np.polyfit(volts - guess, freqs - f_lock, 3)
        roots = [r.real for r in np.roots(cubic) if abs(r.imag) < 1e-9 and abs(r.real) < 0.05]
        if len(roots) != 1:
            raise ValueError("the tuning cubic has no single root near the lock voltage")
        self.v_lock = guess + roots[0]
        shifted = np.polyfit(volts - self.v_lock, freqs - f_lock, 3)
        self.coefficients = (shifted[2], shifted[1], shifted[0])
        self.u_low = volts.min() - self.v_lock
        self.u_high = volts.max() - self.v_lock
        self.kvco = float(shifted[2])
        self.misfit = float(np.max(np.abs(np.polyval(shifted, volts - self.v_lock) - (freqs - f_lock))))
        self.points = list(points)
        self.c_var = self.gates_at(self.v_lock)
        self.latency = latency

    def gates_at(self, volts):
        """Varactor gate capacitance of the point nearest the voltage."""
        return min(self.points, key=lambda p: abs(p["v"] - volts))["c_var"]

    def moved(self, v_lock):
        """The same curve shifted along vctrl so that it reaches f_lock at v_lock.

        The whole deck locks away from the oscillator alone (divider load and wiring),
        and the pump's static charge depends on its output voltage, so the settling run
        must hold vctrl where the whole deck does.
        """
        if not np.isfinite(v_lock):
            raise ValueError("the lock voltage must be finite")
        shifted = copy.copy(self)
        shifted.v_lock = float(v_lock)
        shifted.c_var = self.gates_at(v_lock)
        return shifted
