#!/usr/bin/env python3
"""Reference spur bench: pfd, cp and lpf at their static offset, and the oscillator's gain."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import measure, ngspice, spur  # noqa: E402

LOOP_DECK = ROOT / "benches" / "spur.sp"
VCO_DECK = ROOT / "benches" / "spur_vco.sp"
COIL = ROOT / "netlist" / "coil.spice"
CELLS = ("pfd", "cp", "lpf", "vrbias", "vco", "bank", "cmldiv")
F_REF = 150e6
T0 = 1e-9
DIVIDE = 2
VCTRL_POINTS = ("0.80", "0.90")
RIPPLE_CYCLES = (7.5, 11.5)
SEARCH = {3: 0.0, 4: 10e-12, 5: -10e-12, 6: 0.0}
OFFSET_TOLERANCE_S = 0.1e-12
LEAST_SWING_V = 0.2


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise RuntimeError(f"{name} is not set")
    return value


def write_deck(source, folder, extra=()):
    netlist = setting("SIGNOFF_NETLIST")
    ngspice.require_cells(netlist, CELLS)
    title, _, body = source.read_text().partition("\n")
    head = [title, f".include {setting('SIGNOFF_HEADER')}", f".include {netlist}", *extra]
    deck = folder / source.name
    deck.write_text("\n".join(head) + "\n" + body)
    return deck


def charge(t, i, k):
    return spur.cycle_charge(t, i, T0 + k / F_REF, 1 / F_REF)


def oscillator_gain(folder):
    deck = write_deck(VCO_DECK, folder, [f".include {COIL}"])
    ngspice.run(deck, cwd=folder, log=folder / "spur_vco.log")
    frequencies = []
    for point in VCTRL_POINTS:
        data = ngspice.read_wrdata(folder / f"tank_{point}.txt", ["time", "vd"])
        if 0.5 * np.ptp(data["vd"]) < LEAST_SWING_V:
            raise ValueError(f"no oscillation at vctrl = {point} V")
        frequencies.append(measure.frequency(data["time"], data["vd"], 0.0))
    gain = spur.gain_hz_per_v(frequencies[0], frequencies[1], float(VCTRL_POINTS[0]), float(VCTRL_POINTS[1]))
    return gain, frequencies


def ripple(folder):
    deck = write_deck(LOOP_DECK, folder)
    log = ngspice.run(deck, cwd=folder, log=folder / "spur.log")
    printed = ngspice.figures(log)

    # the deck's offset search, redone from its own traces
    search = ngspice.read_wrdata(folder / "search.txt", ["time", "qpump"])
    charges = {k: charge(search["time"], search["qpump"], k) for k in SEARCH}
    drift = (charges[6] - charges[3]) / 3
    slope = ((charges[5] - 2 * drift) - (charges[4] - drift)) / (SEARCH[4] - SEARCH[5])
    if slope <= 0:
        raise ValueError("the charge does not fall with the phase offset")
    first = charges[3] / slope
    refine = ngspice.read_wrdata(folder / "refine.txt", ["time", "qpump"])
    again = charge(refine["time"], refine["qpump"], 3)
    secant = slope
    if abs(charges[3] - again) > 0.1 * slope * 1e-12:
        secant = (charges[3] - again) / first
    offset = first + again / secant
    told = printed.get("static_offset")
    if not told or abs(told[-1] - offset) > OFFSET_TOLERANCE_S:
        raise ValueError(f"the deck's offset {told} disagrees with its traces, {offset:.4g} s")

    run = ngspice.read_wrdata(folder / "ripple.txt", ["time", "vc", "qpump"])
    start, stop = RIPPLE_CYCLES
    level = spur.tone_amplitude(run["time"], run["vc"], F_REF, T0 + start / F_REF, int(stop - start))
    residual = np.mean([charge(run["time"], run["qpump"], k) for k in range(int(start + 0.5), int(stop + 0.5))])
    return level, offset, charges[3], residual


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)

    gain, frequencies = oscillator_gain(folder)
    level, offset, charge_zero, residual = ripple(folder)
    spur_level = spur.spur_dbc(gain, level, F_REF, DIVIDE)

    print(f"kvco_mhz_per_v = {gain / 1e6:.2f}")
    print(f"f_band8_ghz = {0.5 * (frequencies[0] + frequencies[1]) / 1e9:.4f}")
    print(f"static_offset_ps = {offset * 1e12:.3f}")
    print(f"charge_at_zero_fc = {charge_zero * 1e15:.3f}")
    print(f"offset_residual_fc = {residual * 1e15:.3f}")
    print(f"ripple_150_uv = {level * 1e6:.3f}")
    print(f"ref_spur_dbc = {spur_level:.2f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s = {used.ru_utime + used.ru_stime + own.ru_utime + own.ru_stime:.1f}")


if __name__ == "__main__":
    main()
