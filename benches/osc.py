#!/usr/bin/env python3
"""Oscillator bench: frequency of every band code at the control window ends and centre."""

import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import measure, ngspice  # noqa: E402

DECK = ROOT / "benches" / "osc.sp"
COIL = ROOT / "netlist" / "coil.spice"
CELLS = ("vco", "bank", "cmldiv", "vrbias")
CODES = list(range(17))
WINDOW = (0.45, 0.85, 1.25)
TARGET_HZ = 4.8e9
SLOPE_STEP_V = 0.05
SWITCH_RATING_V = 1.95
LEAST_SWING_V = 0.2
JOBS = 1

# Both currents come from vrbias, with its other outputs loaded by the input devices of
# their own blocks; the model bench takes the deck through deck_lines() as well.
IDEAL_BIAS = ("ibvco ", "ibdiv ")
BIAS = """vddbias vddbias 0 {vdd}
vbias_en bias_en 0 {vdd}
xbias vddbias 0 bias_en ib_cp ibias divbias ib_bufi ib_bufq vrbias
xload_cp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=0.58 as=0.58 pd=8.58 ps=8.58
xload_bufi ib_bufi ib_bufi 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_bufq ib_bufq ib_bufq 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"""

# start-up: osc_en steps at T_ON with the bias already on; a 0.1 fC differential kick
# 1 ns later stands in for the tank's noise (about 0.1 mV, near kT/C)
START_CODE = 8
START_VCTRL = 0.85
T_ON = 2e-9
T_STOP = 200e-9
SWING_WINDOW = 10e-9
BIAS_WINDOW = 2e-9
BIAS_TOLERANCE_V = 5e-3


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise RuntimeError(f"{name} is not set")
    return value


def cell_includes():
    """The signoff netlist, which must define every cell of the bench."""
    netlist = setting("SIGNOFF_NETLIST")
    ngspice.require_cells(netlist, CELLS)
    return [f".include {netlist}"]


def deck_lines():
    """The deck's lines with its ideal bias sources swapped for the vrbias cell."""
    lines = DECK.read_text().splitlines()
    ideal = [k for k, line in enumerate(lines) if line.startswith(IDEAL_BIAS)]
    if len(ideal) != len(IDEAL_BIAS):
        raise RuntimeError(f"{DECK} must hold exactly the ideal bias lines {IDEAL_BIAS}")
    lines[ideal[0]] = BIAS
    del lines[ideal[1]]
    return lines


def write_deck(folder, vctrl, codes, margin=True):
    """Deck for one control voltage, looping over the given codes, with the start-up margin check unless margin is false."""
    lines = deck_lines()
    loop = [k for k, line in enumerate(lines) if line.strip().startswith("foreach c ")]
    if len(loop) != 1:
        raise RuntimeError(f"{DECK} must hold exactly one code loop")
    lines[loop[0]] = "foreach c " + " ".join(str(c) for c in codes)
    if not margin:
        lines[:loop[0]] = without_margin(lines[:loop[0]])

    head = [lines[0], f".include {setting('SIGNOFF_HEADER')}"] + cell_includes() + [
        f".include {COIL}", f".param vctrl_v={vctrl:.4f}"]
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "osc.sp"
    deck.write_text("\n".join(head + lines[1:]) + "\n")
    return deck


def without_margin(lines):
    """The deck's lines before the code loop, less the start-up margin check."""
    op = [k for k, line in enumerate(lines) if line.strip() == "op"]
    if (len(op) != 1 or lines[op[0] - 1].strip() != "reset"
            or not lines[op[0] - 2].strip().startswith("alterparam code=")):
        raise RuntimeError(f"{DECK} must hold one margin check (alterparam, reset, op) before its code loop")
    first = op[0] - 2
    while lines[first - 1].lstrip().startswith("*"):
        first -= 1
    last = next((k for k in range(op[0], len(lines)) if lines[k].strip() == "destroy all"), None)
    if last is None:
        raise RuntimeError(f"{DECK} must end its margin check with destroy all")
    return lines[:first] + lines[last + 1:]


def measure_code(path, off_unit):
    data = ngspice.read_wrdata(path, ["time", "vp", "vn", "vct", "vbias", "itail", "ivco", "ibank", "va", "vb", "vg"])
    t = data["time"]
    vd = data["vp"] - data["vn"]
    swing = 0.5 * (vd.max() - vd.min())
    if swing < LEAST_SWING_V:
        raise ValueError(f"{path.name}: no oscillation, swing {swing:.3f} V")

    # amplitude must have settled before the window
    half = t.size // 2
    early = 0.5 * np.ptp(vd[:half])
    late = 0.5 * np.ptp(vd[half:])
    if abs(late - early) > 0.03 * late:
        raise ValueError(f"{path.name}: amplitude still moving, {early:.3f} then {late:.3f} V")

    result = {
        "f": measure.frequency(t, vd, 0.0),
        "swing": swing,
        "vct": float(np.mean(data["vct"])),
        "itail": float(np.mean(data["itail"])),
        "vbias": float(np.mean(data["vbias"])),
        "idd": float(np.mean(data["ivco"] + data["ibank"])),
    }
    if off_unit:
        va, vb, vg = data["va"], data["vb"], data["vg"]
        result["off_min"] = float(min(va.min(), vb.min()))
        result["off_max"] = float(max((va - vg).max(), (vb - vg).max(), va.max(), vb.max()))
    return result


def run_window(folder, vctrl, codes, margin=True):
    deck = write_deck(folder, vctrl, codes, margin)
    log = ngspice.run(deck, folder, folder / "osc.log")
    found = {}
    for name in ("startup_ratio", "pair_gm") if margin else ():
        match = re.search(rf"^{name}\s+(\S+)", log, re.MULTILINE)
        if not match:
            raise RuntimeError(f"{folder}: no {name} in the log")
        found[name] = float(match.group(1))
    points = {c: measure_code(folder / f"code_{c}.txt", c < 16) for c in codes}
    return vctrl, points, found


def write_startup_deck(folder, t_stop=T_STOP):
    """The bench's circuit with osc_en stepped and a transient of its own."""
    lines = deck_lines()
    end = [k for k, line in enumerate(lines) if line.strip() == ".control"]
    enable = [k for k, line in enumerate(lines) if line.startswith("ven ")]
    if len(end) != 1 or len(enable) != 1:
        raise RuntimeError(f"{DECK} must hold one .control block and one ven source")
    lines[enable[0]] = f"ven en 0 pwl(0 0 {T_ON:g} 0 {T_ON + 100e-12:g} {{vdd}})"
    kick = T_ON + 1e-9
    circuit = [line for line in lines[1:end[0]] if not line.startswith((".ic", ".save"))]
    circuit.append(f"ikick p n pwl(0 0 {kick:g} 0 {kick + 10e-12:g} 1u {kick + 100e-12:g} 1u {kick + 110e-12:g} 0)")

    head = [lines[0], f".include {setting('SIGNOFF_HEADER')}"] + cell_includes() + [
        f".include {COIL}", f".param vctrl_v={START_VCTRL:.4f}"]
    control = [
        ".save v(p) v(n) v(xvco.vsp) v(xvco.vsn)",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"alterparam code={START_CODE}",
        "reset",
        f"tran 1p {t_stop:g} 0 5p",
        "let vd = v(p) - v(n)",
        "let vch = (v(xvco.vsp) + v(xvco.vsn)) / 2",
        "wrdata startup.txt vd vch",
        "quit",
        ".endc",
        ".end",
    ]
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "startup.sp"
    deck.write_text("\n".join(head + circuit + control) + "\n")
    return deck


def crossing_point(grid):
    """Code and control voltage where the tank passes TARGET_HZ, nearest the window centre."""
    best = None
    for code in CODES:
        f = np.array([grid[v][code]["f"] for v in WINDOW])
        for k in range(len(WINDOW) - 1):
            low, high = sorted((f[k], f[k + 1]))
            if low <= TARGET_HZ <= high:
                v = WINDOW[k] + (TARGET_HZ - f[k]) * (WINDOW[k + 1] - WINDOW[k]) / (f[k + 1] - f[k])
                if best is None or abs(v - WINDOW[1]) < abs(best[1] - WINDOW[1]):
                    best = (code, v)
    if best is None:
        raise ValueError(f"no code reaches {TARGET_HZ / 1e9} GHz")
    return best


def main():
    run_dir = Path(setting("SIGNOFF_DIR")).resolve()
    corner = setting("SIGNOFF_CORNER")

    with ThreadPoolExecutor(JOBS) as pool:
        jobs = [pool.submit(run_window, run_dir / f"v{int(round(v * 100)):03d}", v, CODES) for v in WINDOW]
        results = [job.result() for job in jobs]
    grid = {v: points for v, points, _ in results}
    startup = min(found["startup_ratio"] for _, _, found in results)

    code, vctrl = crossing_point(grid)
    local_v = (vctrl - SLOPE_STEP_V, vctrl + SLOPE_STEP_V)
    with ThreadPoolExecutor(JOBS) as pool:
        jobs = [pool.submit(run_window, run_dir / f"local{k}", v, [code], False) for k, v in enumerate(local_v)]
        local = [job.result() for job in jobs]
    local_slope = (local[1][1][code]["f"] - local[0][1][code]["f"]) / (local_v[1] - local_v[0])

    freqs = np.array([[grid[v][c]["f"] for c in CODES] for v in WINDOW])
    centre = grid[WINDOW[1]]
    codes = np.array(CODES, dtype=float)
    steps = -np.diff(freqs[1])
    span = freqs[0] - freqs[-1]
    off = [grid[v][c] for v in WINDOW for c in CODES if c < 16]

    print(f"corner: {corner}")
    print("cell netlists: " + " ".join(line.split()[1] for line in cell_includes()))
    print("f(code, vctrl) in GHz: code " + " ".join(f"{v:.2f} V" for v in WINDOW))
    for c in CODES:
        print(f"  {c:2d}: " + " ".join(f"{freqs[k][c] / 1e9:.4f}" for k in range(len(WINDOW))))
    print(f"crossing: {TARGET_HZ / 1e9:.2f} GHz at code {code}, vctrl {vctrl:.3f} V")

    figures = {
        "f_low_ghz": freqs.min() / 1e9,
        "f_high_ghz": freqs.max() / 1e9,
        "overlap_pct": measure.band_overlap_pct(freqs[0], freqs[-1]),
        "r_squared": measure.r_squared(codes, freqs[1]),
        "step_mhz": steps.mean() / 1e6,
        "varactor_steps": float(np.min(span[:-1] / steps)),
        "kvco_mhz_per_v": (grid[WINDOW[-1]][8]["f"] - grid[WINDOW[0]][8]["f"]) / (WINDOW[-1] - WINDOW[0]) / 1e6,
        "kvco_local_mhz_per_v": local_slope / 1e6,
        "code_4g8": code,
        "vctrl_4g8_v": vctrl,
        "vct_v": centre[8]["vct"],
        "swing_vpk": centre[8]["swing"],
        "swing_min_vpk": min(grid[v][c]["swing"] for v in WINDOW for c in CODES),
        "tail_ma": centre[8]["itail"] * 1e3,
        "ibias_node_v": centre[8]["vbias"],
        "idd_ma": centre[8]["idd"] * 1e3,
        "startup_margin": startup,
        "off_node_min_v": min(p["off_min"] for p in off),
        "switch_vmax_v": max(p["off_max"] for p in off),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(u.ru_utime + u.ru_stime for u in usage):.1f}")

    if figures["switch_vmax_v"] > SWITCH_RATING_V:
        print(f"warning: off switch sees {figures['switch_vmax_v']:.3f} V, over the {SWITCH_RATING_V} V rating")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        print(f"osc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
