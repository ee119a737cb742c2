#!/usr/bin/env python3
"""Output buffer wake bench: time from en rising to every phase's duty staying within 48-52 %."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import measure, ngspice  # noqa: E402

DECK = Path(__file__).with_suffix(".sp")
CELLS = ("cmldiv", "cml2cmos", "tspc16", "vrbias")
T_WAKE = 5e-9
DUTY_PCT = (48.0, 52.0)
# the run must end on this many whole periods in the band, or the wake is not over
SETTLED_PERIODS = 20
PHASES = ("ck_i", "ck_ib", "ck_q", "ck_qb")
# asleep, i and q rest low and ib and qb high
ASLEEP_HIGH = {"ck_i": False, "ck_ib": True, "ck_q": False, "ck_qb": True}


def build_deck(run_dir, header, netlist):
    ngspice.require_cells(netlist, CELLS)
    title, body = DECK.read_text().split("\n", 1)
    deck = run_dir / "bufwake.sp"
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}")
    return deck


def period_duties(t, v, level, t_start):
    """(rising edge, duty in %) of every whole period that starts after t_start."""
    rises = measure.crossings(t, v, level, "rise")
    rises = rises[rises >= t_start]
    falls = measure.crossings(t, v, level, "fall")
    periods = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise ValueError(f"{inside.size} falling edges in the period from {start:.4e} s")
        periods.append((start, 100.0 * (inside[0] - start) / (stop - start)))
    return periods


def wake_time(periods, t_enable, band=DUTY_PCT, settled=SETTLED_PERIODS):
    """From t_enable to the first rising edge after which every period's duty lies in the band."""
    if len(periods) < settled:
        raise ValueError(f"only {len(periods)} whole periods after the enable")
    inside = [band[0] <= duty <= band[1] for _, duty in periods]
    if not all(inside[-settled:]):
        raise ValueError(f"the last {settled} periods are not all within {band[0]:g} to {band[1]:g} %")
    first = len(inside)
    while first > 0 and inside[first - 1]:
        first -= 1
    return periods[first][0] - t_enable


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    run_dir.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"])
    deck = build_deck(run_dir, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])

    ngspice.run(deck, run_dir, run_dir / "bufwake.log")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")

    names = ["time", "v(en)"] + [f"v({phase})" for phase in PHASES] + ["i(vbuf)", "i(vmbufi)", "i(vmbufq)"]
    w = ngspice.read_wrdata(run_dir / "bufwake.txt", names)
    t = w["time"]
    mid = vdd / 2
    enable = measure.crossings(t, w["v(en)"], mid, "rise")
    if enable.size != 1:
        raise ValueError(f"{enable.size} rising edges of en")

    # asleep: supply and bias currents over the last 2 ns before the enable, and the output levels
    asleep = (t > T_WAKE - 2e-9) & (t < T_WAKE)
    if np.count_nonzero(asleep) < 10:
        raise ValueError("too few points before the enable")
    span = t[asleep][-1] - t[asleep][0]
    for name, label in (("i(vbuf)", "buf_asleep_uw"), ("i(vmbufi)", "bias_bufi_asleep_ua"),
                        ("i(vmbufq)", "bias_bufq_asleep_ua")):
        mean = -np.trapezoid(w[name][asleep], t[asleep]) / span
        print(f"{label}: {mean * (vdd if label.endswith('uw') else 1.0) * 1e6:.4f}")
    wrong = []
    for phase in PHASES:
        level = w[f"v({phase})"][asleep]
        high = ASLEEP_HIGH[phase]
        if (np.min(level) < 0.9 * vdd) if high else (np.max(level) > 0.1 * vdd):
            wrong.append(phase)
    print("asleep levels: " + ", ".join(f"{phase} {w[f'v({phase})'][asleep][-1]:.3f} V" for phase in PHASES))

    wakes = {}
    for phase in PHASES:
        wakes[phase] = wake_time(period_duties(t, w[f"v({phase})"], mid, enable[0]), enable[0])
        print(f"wake_{phase}_ns: {wakes[phase] * 1e9:.2f}")
    print(f"buffer_wake_ns = {max(wakes.values()) * 1e9:.3f}")

    if wrong:
        print("bufwake: asleep outputs off their rail: " + ", ".join(wrong), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"bufwake bench failed: {error}", file=sys.stderr)
        sys.exit(1)
