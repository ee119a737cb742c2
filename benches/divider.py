#!/usr/bin/env python3
"""Divider and output buffer bench: quadrature, duty, feedback frequency and supply currents."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import measure, ngspice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECK = Path(__file__).with_suffix(".sp")
CELLS = ("cmldiv", "cml2cmos", "tspc16", "vrbias")
F_IN = 4.8e9
T_RELEASE = 3.5e-9
T_SETTLE = 8e-9


def build_deck(run_dir, header, netlist):
    """Deck with the corner header and the signoff netlist, which must hold every cell."""
    ngspice.require_cells(netlist, CELLS)
    title, body = DECK.read_text().split("\n", 1)
    deck = run_dir / "divider.sp"
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}")
    return deck


def mean_current_ma(t, i, t_start):
    keep = t >= t_start
    if np.count_nonzero(keep) < 10:
        raise ValueError("too few points to average a supply current")
    return -1e3 * np.trapezoid(i[keep], t[keep]) / (t[keep][-1] - t[keep][0])


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    run_dir.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    deck = build_deck(run_dir, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])

    ngspice.run(deck, run_dir, run_dir / "divider.log")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")

    names = ["time", "v(ip)", "v(in)", "v(iq)", "v(iqb)", "v(ck_i)", "v(ck_ib)", "v(ck_q)", "v(ck_qb)",
             "v(fb)", "v(rst_n)", "i(vdiv)", "i(vbuf)", "i(vcnt)", "i(vmdiv)", "i(vmbufi)", "i(vmbufq)"]
    w = ngspice.read_wrdata(run_dir / "divider.txt", names)
    t = w["time"]
    if not np.isfinite(vdd):
        vdd = float(np.max(w["v(rst_n)"]))
    mid = vdd / 2

    # the divider must divide before anything else means much
    f_i = measure.frequency(t, w["v(ck_i)"], mid, T_SETTLE)
    f_q = measure.frequency(t, w["v(ck_q)"], mid, T_SETTLE)
    divides = abs(f_i / (F_IN / 2) - 1) < 1e-2 and abs(f_q / (F_IN / 2) - 1) < 1e-2
    print(f"f_i_mhz: {f_i / 1e6:.2f}")

    # quadrature, worst of the two pairs
    quad = [measure.quadrature_error_deg(t, w["v(ck_i)"], w["v(ck_q)"], mid, T_SETTLE),
            measure.quadrature_error_deg(t, w["v(ck_ib)"], w["v(ck_qb)"], mid, T_SETTLE)]
    print(f"quad_signed_deg: I-Q {quad[0]:+.3f}, Ib-Qb {quad[1]:+.3f}")
    print(f"quad_err_deg = {measure.worst_quadrature_deg(quad):.4f}")

    for phase in ("ck_i", "ck_ib", "ck_q", "ck_qb"):
        duty = measure.duty_pct(t, w[f"v({phase})"], mid, T_SETTLE)
        print(f"duty_{phase}: {duty:.3f}")
        print(f"duty_pct = {duty:.4f}")

    # feedback and the counter's latency from reset release
    f_fb = measure.frequency(t, w["v(fb)"], mid, T_RELEASE)
    print(f"f_fb_mhz = {f_fb / 1e6:.4f}")
    release = measure.crossings(t, w["v(rst_n)"], mid, "rise")
    first = measure.crossings(t, w["v(fb)"], mid, "rise")
    if release.size != 1 or not np.any(first > release[0]):
        raise ValueError("no feedback edge after the reset release")
    latency = first[first > release[0]][0] - release[0]
    print(f"tspc16_latency: {latency * 1e9:.3f} ns, {latency * f_i:.2f} input cycles")

    print(f"div_ma = {mean_current_ma(t, w['i(vdiv)'], T_SETTLE):.4f}")
    print(f"buf_ma = {mean_current_ma(t, w['i(vbuf)'], T_SETTLE):.4f}")
    print(f"counter_ma: {mean_current_ma(t, w['i(vcnt)'], T_SETTLE):.4f} (tspc16 and its dummy)")

    # vrbias's currents into the divider and both buffers; the ammeters sit in the bias lines
    for line in ("vmdiv", "vmbufi", "vmbufq"):
        print(f"bias_{line[2:]}_ua: {-1e3 * mean_current_ma(t, w[f'i({line})'], T_SETTLE):.2f}")

    if not divides or abs(f_fb / (F_IN / 32) - 1) > 1e-2:
        print("divider: wrong division ratio", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
