#!/usr/bin/env python3
"""Lock check bench: the charge that the DAC's glide between the window codes puts on vctrl."""

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import lockcheck, ngspice  # noqa: E402

DECK = ROOT / "benches" / "lockcheck.sp"
CELLS = ("dac", "wincmp", "lpf")

# window_low and window_high at reset
WINDOW_CODES = (17, 44)

# Lock voltages in the middle of the window. The worst 1 us moves by several percent with
# where the crossing falls in the dither's pattern: at tt it read 3.98 to 4.34 fC from 0.60 to
# 1.00 V and 4.49 fC at 0.881 V, the lock voltage of the 4.90 GHz band, the worst of the
# model bench's three. At slow and fast the 4.80 GHz band locked at 0.803 and 0.883 V in the
# standby runs.
LOCK_V = {"tt": 0.881, "slow": 0.80, "fast": 0.88}

EDGE_S = 100e-12
INTERVAL_S = 1e-6

# The code edges' own charge cancels within a cycle, so the step need not resolve them: over
# the crossing at tt, a 10 ns maximum step at the default tolerances gave the worst 1 us charge
# within 0.14 % of a 0.5 ns step at reltol 1e-5, at a twelfth of the CPU.
MAX_STEP_S = 10e-9

# The glide moves charge all the way from one window code to the other, not only where the
# DAC passes vctrl (design note lock-check-charge), so every run covers a whole half window.
# It opens with one frame at rest on the code that the previous half left.
LEAD_CYCLES = lockcheck.FRAME_CYCLES

# the old check without a glide: the jump comes after the filter has settled at the first code
JUMP_AT_CYCLES = 160
JUMP_RUN_CYCLES = 3000


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise RuntimeError(f"{name} is not set")
    return value


def pwl_text(codes, vdd):
    lines = []
    for bit, points in zip(range(5, -1, -1), lockcheck.bit_waves(codes, vdd, EDGE_S)):
        corners = " ".join(f"{t:.6e} {v:.4g}" for t, v in points)
        words = corners.split(" ")
        rows = [" ".join(words[k:k + 16]) for k in range(0, len(words), 16)]
        lines.append(f"vt{bit} t{bit} 0 pwl(" + "\n+ ".join(rows) + ")")
    return "\n".join(lines) + "\n"


def run(folder, codes, lock_v, vdd, max_step=MAX_STEP_S):
    """Current into the source that holds vctrl, and the DAC's output, over a run of the given codes."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "lockcheck_codes.spice").write_text(pwl_text(codes, vdd))
    params = {"lock_v": lock_v, "t_stop": len(codes) * lockcheck.CYCLE_S, "t_max": max_step}
    ngspice.run_block_deck(DECK, folder, setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST"), params)
    t, current = lockcheck.read_current(folder / "lockcheck.txt")
    out = ngspice.read_wrdata(folder / "lockcheck.txt", ["v(out)"])["v(out)"]
    if t[-1] < 0.999 * len(codes) * lockcheck.CYCLE_S:
        raise RuntimeError(f"{folder.name}: the run stopped at {t[-1] * 1e6:.3f} us")
    return t, current, out


def figures(t, current):
    """Whole charge, largest charge in any INTERVAL_S and largest mean current over a glide frame."""
    total = lockcheck.cumulative_charge(t, current)[-1]
    largest, start = lockcheck.largest_window_charge(t, current, INTERVAL_S)
    peak = lockcheck.mean_current_peak(t, current, lockcheck.FRAME_CYCLES * lockcheck.CYCLE_S)
    return {"charge": total, "interval": largest, "interval_at": start, "current": peak}


def check(folder, lock_v, vdd, rising, max_step=MAX_STEP_S):
    """One check's half window, rising (window_low to window_high) or falling, with its time from the half's start."""
    start, target = (16 * code for code in (WINDOW_CODES if rising else WINDOW_CODES[::-1]))
    codes = lockcheck.glide_codes(start, target, lockcheck.HALF_CYCLES)
    codes = np.concatenate([np.full(LEAD_CYCLES, start // 16), codes])
    t, current, out = run(folder, codes, lock_v, vdd, max_step)
    kept = t >= LEAD_CYCLES * lockcheck.CYCLE_S
    return t[kept] - LEAD_CYCLES * lockcheck.CYCLE_S, current[kept], out[kept]


def describe(name, found, t, out):
    at = found["interval_at"]
    dac_v = np.interp(at + INTERVAL_S / 2, t, out)
    print(f"{name}: {found['charge'] * 1e15:+.3f} fC in all, {found['interval'] * 1e15:+.4f} fC in the worst "
          f"{INTERVAL_S * 1e6:g} us (from {at * 1e6:.2f} us, DAC at {dac_v:.4f} V), largest mean current over a "
          f"frame {found['current'] * 1e9:+.3f} nA")


def window(folder, lock_v, vdd, max_step=MAX_STEP_S):
    """Both checks of a lock window: the figures of each, and the window's current on one time axis.

    The first half glides down to window_low and the second up to window_high.
    """
    found, runs = {}, []
    for name, rising in (("falling", False), ("rising", True)):
        t, current, out = check(Path(folder) / name, lock_v, vdd, rising, max_step)
        found[name] = figures(t, current)
        found[name].update(t=t, out=out)
        runs.append((t, current))
    return found, lockcheck.window_current(runs)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jump", action="store_true", help="also run the old check, the DAC jumping")
    parser.add_argument("--lock-v", type=float, help="vctrl in place of the corner's lock voltage")
    parser.add_argument("--max-step", type=float, default=MAX_STEP_S)
    options = parser.parse_args()

    run_dir = Path(setting("SIGNOFF_DIR")).resolve()
    vdd = float(setting("SIGNOFF_VDD"))
    ngspice.require_cells(setting("SIGNOFF_NETLIST"), CELLS)
    corner = setting("SIGNOFF_CORNER")
    if options.lock_v is None and corner not in LOCK_V:
        raise RuntimeError(f"no lock voltage for the corner {corner}")
    lock_v = options.lock_v or LOCK_V[corner]
    print(f"corner: {corner}, {vdd} V, {setting('SIGNOFF_TEMP')} C; vctrl held at {lock_v:.3f} V "
          f"(DAC code {lock_v / vdd * 64:.2f}), DAC gliding between codes {WINDOW_CODES[0]} and {WINDOW_CODES[1]}")

    found, _ = window(run_dir, lock_v, vdd, options.max_step)
    for name, item in found.items():
        describe(f"{name} check", item, item["t"], item["out"])
    for (deck, seconds) in ngspice.spent:
        print(f"cpu of {Path(deck).parent.name}: {seconds:.1f} s")

    if options.jump:
        codes = lockcheck.jump_codes(WINDOW_CODES[0], WINDOW_CODES[1], JUMP_RUN_CYCLES, JUMP_AT_CYCLES)
        t, current, out = run(run_dir / "jump", codes, lock_v, vdd, options.max_step)
        jump = figures(t, current)
        describe("old check, DAC jumping from code 17 to 44", jump, t, out)
        print(f"jump_charge_fc = {jump['charge'] * 1e15:.4f}")
        print(f"jump_interval_charge_fc = {abs(jump['interval']) * 1e15:.4f}")
        print(f"jump_current_na = {abs(jump['current']) * 1e9:.3f}")

    worst = max(found.values(), key=lambda item: abs(item["interval"]))
    print(f"lock_check_charge_fc = {abs(worst['interval']) * 1e15:.4f}")
    for name, item in found.items():
        print(f"{name}_charge_fc = {item['charge'] * 1e15:.4f}")
    print(f"lock_check_current_na = {max(abs(item['current']) for item in found.values()) * 1e9:.4f}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        print(f"lock check bench failed: {error}", file=sys.stderr)
        sys.exit(1)
