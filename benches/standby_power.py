#!/usr/bin/env python3
"""Standby power (bench "standby_power"): the whole transistor core held in SLEEP, and the control logic's own."""

import importlib.util
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import blocks, ngspice  # noqa: E402

F_REF = 150e6
T_REF = 1 / F_REF
T_LOGIC = 2 * T_REF
DITHER_CYCLES = 16
DITHER = DITHER_CYCLES * T_LOGIC
T_FIRST_EDGE = 2e-9
EDGE = 100e-12
# the logic moves the DAC code a little after its clock edge
CODE_DELAY = 1e-9
# bias start-up and the first logic edges are over well before this
T_SETTLED = 60e-9
T_STOP = T_SETTLED + DITHER
# the run goes on a little past the window, so that its last step is inside it
T_RUN = T_STOP + 1e-9
MAX_STEP = 20e-12
PUMP_CODE = 3

# Band and lock voltage of the standby bench's calibration at each corner (doc/standby.md); the
# sixteenth nearest the lock voltage is the parked position, moved up by one where it falls on
# a whole code, so that the DAC always dithers as it does in SLEEP.
PARKED = {"tt": (7, 0.7959), "slow": (3, 0.8025), "fast": (11, 0.8831)}

CELLS = ("vco", "bank", "cmldiv", "cml2cmos", "tspc16", "tspc8", "refbuf", "pfd", "cp", "lpf", "vrbias", "dac",
         "wincmp")
SUPPLIES = ["vosc", "vdiv", "vbuf", "vdig", "vcp", "vbias", "vdac"]
PROBES = ["v(clk_log)", "v(xdut.vctrl)", "v(xdut.dac_out)"] + [f"i({name})" for name in SUPPLIES]


def logic_power_bench():
    spec = importlib.util.spec_from_file_location("logic_power_bench", ROOT / "benches" / "logic_power.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def parked_position(v_lock, vdd):
    """Parked DAC position in sixteenths of a code, always between two codes."""
    sixteenths = round(v_lock / vdd * 64 * 16)
    return sixteenths + 1 if sixteenths % 16 == 0 else sixteenths


def dither_codes(position):
    """The DAC code on each of the 16 logic cycles of one dither period.

    For 16k + 2m + 1 sixteenths code k + 1 is on for the first m + 1 cycles of the first eight
    and the first m of the next eight; for 16k + 2m, the first m of each eight.
    """
    if position < 0 or position >= 63 * 16:
        raise ValueError(f"position {position} sixteenths is outside the DAC")
    code, rest = divmod(position, 16)
    m, odd = divmod(rest, 2)
    on = (m + odd, m)
    return [code + 1 if cycle % 8 < on[cycle // 8] else code for cycle in range(DITHER_CYCLES)]


def code_pwl(codes, bit, vdd, t_stop):
    """PWL of one code bit, repeating the dither from time zero, each change CODE_DELAY after a logic edge."""
    level = lambda code: vdd * ((code >> bit) & 1)
    points = [(0.0, level(codes[0]))]
    cycle = 1
    while True:
        t = T_FIRST_EDGE + cycle * T_LOGIC + CODE_DELAY
        if t + EDGE > t_stop:
            break
        before, after = level(codes[(cycle - 1) % DITHER_CYCLES]), level(codes[cycle % DITHER_CYCLES])
        if before != after:
            points += [(t, before), (t + EDGE, after)]
        cycle += 1
    points.append((t_stop, points[-1][1]))
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def reference_pwl(t_stop):
    """Inverted reference for the kit inverter, so that ref_in rises at T_FIRST_EDGE + k T_REF."""
    points = [(0.0, 1.0)]
    k = 0
    while T_FIRST_EDGE + k * T_REF + T_REF / 2 + EDGE < t_stop:
        rise = T_FIRST_EDGE + k * T_REF
        fall = rise + T_REF / 2
        points += [(rise, 1.0), (rise + EDGE, 0.0), (fall, 0.0), (fall + EDGE, 1.0)]
        k += 1
    return " ".join(f"{t:.9e} {{vdd*{level:g}}}" for t, level in points)


def window_mean(t, values, start, span):
    keep = (t >= start) & (t <= start + span)
    if np.count_nonzero(keep) < 10 or t[-1] < start + span * (1 - 1e-6):
        raise ValueError(f"the run does not cover {start * 1e9:.1f} to {(start + span) * 1e9:.1f} ns")
    return np.trapezoid(values[keep], t[keep]) / (t[keep][-1] - t[keep][0])


def deck_text(corner_header, netlist, band, position, vdd):
    codes = dither_codes(position)
    params = {"band_code": band, "pump_code": PUMP_CODE, "vctrl_park": vdd * position / (64 * 16)}
    sources = [f"vd{bit} dac{bit}_l 0 PWL({code_pwl(codes, bit, vdd, T_RUN)})" for bit in range(5, -1, -1)]
    return (f"* odilc asleep, standby power\n"
            f".include {corner_header}\n"
            f".include {netlist}\n"
            f".include {ROOT}/netlist/coil.spice\n"
            f".include {ROOT}/netlist/odilc_top.spice\n"
            f".include {ROOT}/benches/standby_power.sp\n"
            ".param " + " ".join(f"{key}={value:.9g}" for key, value in params.items()) + "\n"
            f"vref_src ref_src 0 PWL({reference_pwl(T_RUN)})\n"
            + "\n".join(sources) + "\n"
            ".option klu method=trap\n"
            ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
            f"save {' '.join(PROBES)}\n"
            f"tran {MAX_STEP:.3e} {T_RUN:.6e} 0 {MAX_STEP:.3e}\n"
            f"wrdata standby_power.dat {' '.join(PROBES)}\nquit\n.endc\n.end\n"), codes


def main():
    folder = Path(blocks.setting("SIGNOFF_DIR")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner = blocks.setting("SIGNOFF_CORNER")
    vdd = float(blocks.setting("SIGNOFF_VDD"))
    header = blocks.setting("SIGNOFF_HEADER")
    netlist = blocks.setting("SIGNOFF_NETLIST")
    ngspice.require_cells(netlist, CELLS)
    if corner not in PARKED:
        raise ValueError(f"no parked band and lock voltage for corner {corner}")
    band, v_lock = PARKED[corner]
    position = parked_position(v_lock, vdd)

    # core
    text, codes = deck_text(header, netlist, band, position, vdd)
    deck = folder / "standby_power.spice"
    deck.write_text(text)
    ngspice.run(deck, cwd=folder, log=folder / "standby_power.log")
    data = ngspice.read_wrdata(folder / "standby_power.dat", ["time"] + PROBES)
    t = data["time"]
    print(f"parked: band {band}, position {position} sixteenths ({position / 16:.4f} codes, "
          f"{vdd * position / 1024:.4f} V), codes {min(codes)} and {max(codes)}, "
          f"{codes.count(max(codes))} of {DITHER_CYCLES} cycles on {max(codes)}")

    clock_edges = np.count_nonzero(np.diff((data["v(clk_log)"] > vdd / 2).astype(int)) == 1)
    if clock_edges < DITHER_CYCLES:
        raise ValueError(f"the logic clock rose {clock_edges} times, fewer than one dither period")
    powers = {name[1:]: -vdd * window_mean(t, data[f"i({name})"], T_SETTLED, DITHER) for name in SUPPLIES}
    core = sum(powers.values())
    drift = (window_mean(t, data["v(xdut.vctrl)"], T_STOP - T_LOGIC, T_LOGIC)
             - window_mean(t, data["v(xdut.vctrl)"], T_SETTLED, T_LOGIC))
    print(f"vctrl moved {drift * 1e3:+.3f} mV over the dither period, dac_out ends at "
          f"{data['v(xdut.dac_out)'][-1]:.4f} V")
    for name, value in powers.items():
        print(f"standby_{name}_uw: {value * 1e6:.2f} ({100 * value / core:.1f} % of the core)")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    core_cpu = usage.ru_utime + usage.ru_stime

    # control logic, from its gate netlist in SLEEP
    logic = logic_power_bench().asleep_power(folder / "logic", header, vdd)
    if not np.isfinite(logic["power_w"]) or logic["power_w"] <= 0:
        raise ValueError(f"the logic's standby power reads {logic['power_w']}")
    total = core + logic["power_w"]

    print(f"standby_core_mw = {core * 1e3:.4f}")
    print(f"standby_logic_mw = {logic['power_w'] * 1e3:.4f}")
    print(f"standby_power_mw = {total * 1e3:.4f}")
    print(f"standby_buffers_pct = {100 * powers['buf'] / total:.4f}")
    print(f"core_cpu_s: {core_cpu:.1f}, logic_cpu_s: {logic['cpu_s']:.1f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"standby_power bench failed: {error}", file=sys.stderr)
        sys.exit(1)
