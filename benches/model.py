#!/usr/bin/env python3
"""Model bench: loop bandwidth, phase margin, relock, temperature drift and jitter at one corner."""

import importlib.util
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import blocks, jitter, loop, measure, ngspice, oscfit, oscstart  # noqa: E402

OSC_DECK = ROOT / "benches" / "osc.sp"
COIL = ROOT / "netlist" / "coil.spice"

TARGETS = (4.70e9, 4.80e9, 4.90e9)
CODES = list(range(17))
TEMPERATURES = (-40.0, 125.0)

# the logic parks the DAC at code 32 for every band search, and checks lock at codes 17 and 44
PARK_CODE = 32
WINDOW_CODES = (17, 44)
PUMP_WINDOW = (0.45, 1.25)

# the tank is swept a little past the window, so that lock voltages just outside it are simulated
SWEEP_ENDS = (0.35, 1.35)
SWEEP_STEP = 0.1
LEAST_SWING_V = 0.2

# codes either side of the predicted crossing that a park round runs at once
PREDICT_REACH = 0.2

# start-up run, made at the osc bench's own length only when the swing has not settled by then
STARTUP_STOP_S = 80e-9

# calibration counts, as the logic makes them
F_REF = 150e6
COUNT_HZ = F_REF / 1024
TRIM_DAC_CODES = 8

# the logic's gain trim counts against the design's pump unit of 14 uA at 1.8 V
UNIT_A = 14e-6
VDD_DESIGN = 1.8

# mismatch seeds of the precharge's C1 error, as the precharge bench's mismatch row draws them
PRECHARGE_SEEDS = (1, 2, 3, 4, 5)

WAKE_BENCH = ROOT / "benches" / "wake_count.sv"


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise RuntimeError(f"{name} is not set")
    return value


# oscillator runs

def write_osc_deck(folder, groups):
    """The osc bench's deck, its code loop repeated for each temperature and control voltage of groups.

    groups is {temp: {volts: codes}}. The deck's start-up margin check gives no frequency, so it
    goes, as in the osc bench's own local decks.
    """
    lines = bench_module("osc").deck_lines()
    first = [k for k, line in enumerate(lines) if line.strip().startswith("foreach c ")]
    if len(first) != 1:
        raise RuntimeError(f"{OSC_DECK} must hold exactly one code loop")
    last = blocks.block_end(lines, first[0])
    body = lines[first[0] + 1:last]
    writes = [k for k, line in enumerate(body) if re.match(r"\s*wrdata\s+code_\{\$c\}\.txt\s", line)]
    resets = [k for k, line in enumerate(body) if line.strip() == "reset"]
    if len(writes) != 1 or len(resets) != 1:
        raise RuntimeError(f"{OSC_DECK} must reset and write each code's trace once, as code_{{$c}}.txt")
    control = [k for k, line in enumerate(lines) if line.strip() == ".control"]
    if len(control) != 1 or control[0] > first[0]:
        raise RuntimeError(f"{OSC_DECK} must hold one .control block around its code loop")
    settings = bench_module("osc").without_margin(lines[control[0] + 1:first[0]])

    # Each code's run takes its temperature after the reset, which would restore the
    # deck's own .temp. vctrl_v is a .param, so alterparam before the loop sets it for every code.
    loops = []
    for temp, by_volts in sorted(groups.items()):
        for volts, codes in sorted(by_volts.items()):
            text = list(body)
            text[writes[0]] = text[writes[0]].replace("code_{$c}.txt", f"{osc_label(temp, volts)}_code_{{$c}}.txt", 1)
            text.insert(resets[0] + 1, f"  option temp={temp:g}")
            loops += [f"alterparam vctrl_v={volts:.4f}", "foreach c " + " ".join(str(c) for c in sorted(codes))]
            loops += text + [lines[last]]

    # a later .temp overrides the header's own
    head = [lines[0],
            f".include {setting('SIGNOFF_HEADER')}",
            f".include {setting('SIGNOFF_NETLIST')}",
            f".include {COIL}",
            f".param vctrl_v={min(min(by_volts) for by_volts in groups.values()):.4f}",
            f".temp {min(groups):g}"]
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "osc.sp"
    deck.write_text("\n".join(head + lines[1:control[0] + 1] + settings + loops + lines[last + 1:]) + "\n")
    return deck


def osc_label(temp, volts):
    return f"t{temp:g}_v{int(round(volts * 1000)):04d}"


def tank_frequency(path):
    data = ngspice.read_wrdata(path, ["time", "vp", "vn"])
    vd = data["vp"] - data["vn"]
    swing = 0.5 * np.ptp(vd)
    if swing < LEAST_SWING_V:
        raise ValueError(f"{path}: no oscillation, swing {swing:.3f} V")
    return measure.frequency(data["time"], vd, 0.0)


def run_osc(folder, groups):
    """Frequency of each (temp, volts, code) of groups ({temp: {volts: codes}}), one deck."""
    deck = write_osc_deck(folder, groups)
    ngspice.run(deck, folder, folder / "osc.log")
    return {(temp, volts, code): tank_frequency(folder / f"{osc_label(temp, volts)}_code_{code}.txt")
            for temp, by_volts in groups.items() for volts, codes in by_volts.items() for code in codes}


class Oscillator:
    """Tank frequencies at this corner, simulated as they are asked for: one deck a round."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.freqs = {}
        self.rounds = 0

    def run(self, wanted):
        """Simulate every (temp, volts, code) of wanted that has not run yet."""
        missing = sorted(set(wanted) - self.freqs.keys())
        if not missing:
            return
        self.rounds += 1
        groups = {}
        for temp, volts, code in missing:
            groups.setdefault(temp, {}).setdefault(volts, set()).add(code)
        self.freqs.update(run_osc(self.folder / f"osc_round{self.rounds}", groups))

    def at(self, temp, volts):
        """{code: frequency} of the codes run at a temperature and control voltage."""
        return {code: f for (t, v, code), f in self.freqs.items() if t == temp and v == volts}


def park_codes(freqs, target, reach=PREDICT_REACH):
    """Codes still to run before the code whose park frequency is nearest the target is settled.

    freqs holds {code: park frequency} of the codes run so far, and frequency must fall as the
    code rises. Once the target lies between two neighbouring codes that have run, or beyond an
    end code that has run, no other code can be nearer, so the full scan would keep the same code.
    With nothing run yet the end codes come first. A target beyond the codes run, short of an
    end code, asks for the codes that 1/f^2 extrapolates to.
    """
    if not freqs:
        return {CODES[0], CODES[-1]}
    codes = sorted(freqs)
    values = np.array([freqs[c] for c in codes], dtype=float)
    if not (np.all(np.isfinite(values)) and np.all(np.diff(values) < 0)) or not np.isfinite(target):
        raise ValueError("park frequency must be finite and fall as the band code rises")
    if target >= values[0]:
        if codes[0] == CODES[0]:
            return set()
        if len(codes) < 2:
            return {CODES[0]}
        guess = codes[0] + crossing_share(values[0], values[1], target) * (codes[1] - codes[0])
        return set(range(max(CODES[0], int(np.floor(guess - reach))), codes[0]))
    if target <= values[-1]:
        if codes[-1] == CODES[-1]:
            return set()
        if len(codes) < 2:
            return {CODES[-1]}
        guess = codes[-2] + crossing_share(values[-2], values[-1], target) * (codes[-1] - codes[-2])
        return set(range(codes[-1] + 1, min(CODES[-1], int(np.ceil(guess + reach))) + 1))
    k = int(np.nonzero(values >= target)[0][-1])
    low, high = codes[k], codes[k + 1]
    if high == low + 1:
        return set()
    guess = low + crossing_share(values[k], values[k + 1], target) * (high - low)
    first = max(low + 1, int(np.floor(guess - reach)))
    last = min(high - 1, int(np.ceil(guess + reach)))
    return set(range(first, last + 1))


def crossing_share(f_low, f_high, target):
    """Where the target lies from f_low (0) to f_high (1) in 1/f^2, which follows the tank capacitance."""
    return (target**-2 - f_low**-2) / (f_high**-2 - f_low**-2)


def park_voltage(vdd):
    """The DAC's park code as the ladder puts it out, a share of VDD."""
    return round(PARK_CODE / 64 * vdd, 4)


def sweep_grid():
    """Control voltages of the tuning sweep, SWEEP_STEP apart between SWEEP_ENDS."""
    low, high = SWEEP_ENDS
    steps = int(round((high - low) / SWEEP_STEP))
    return tuple(round(low + k * SWEEP_STEP, 4) for k in range(steps + 1))


def park_scan(oscillator, temps, park_v, first):
    """{temp: {code: park frequency}} with every code that the band search could keep for a target.

    The end codes run at the first temperature only. Each other temperature starts from the codes
    that the first asks for in its second round, since temperature moves the bands by a code or so.
    """
    while True:
        asked = set()
        for target in TARGETS:
            asked |= park_codes(oscillator.at(first, park_v), target)
        wanted = {(first, park_v, code) for code in asked}
        for temp in temps:
            found = oscillator.at(temp, park_v)
            if temp == first or not oscillator.at(first, park_v):
                continue
            if not found:
                lead = asked or {code for target in TARGETS for code in bracket(oscillator.at(first, park_v), target)}
                wanted |= {(temp, park_v, code) for code in lead}
                continue
            for target in TARGETS:
                wanted |= {(temp, park_v, code) for code in park_codes(found, target)}
        if not wanted:
            return {temp: oscillator.at(temp, park_v) for temp in temps}
        oscillator.run(wanted)


def bracket(freqs, target):
    """The run codes whose park frequencies lie either side of the target, or the end code nearest it."""
    above = [code for code, freq in freqs.items() if freq >= target]
    below = [code for code, freq in freqs.items() if freq < target]
    return {max(above)} if above and not below else {min(below)} if below and not above else {max(above), min(below)}


def tuning_volts(tuning, targets, grid, span=0.0):
    """Grid voltages that fix the lock voltage of each target, and the curve within span of it.

    With PCHIP the curve between two grid voltages follows from those two and one more either
    side (at an end of the grid, from the three there). A Tuning through these voltages therefore
    gives the same lock voltages, slopes and frequencies there as one through the whole grid. A
    target past the points run so far asks for the voltages around the lock voltage that the end
    pair of points extrapolates to, with the grid's end when that lies beyond it, and past the
    grid's end it needs nothing more.
    """
    grid = tuple(grid)
    points = np.array(grid)
    wanted = set()
    for target in targets:
        lock, _, end = tuning.reach(target)
        if lock is None:
            if end in (grid[0], grid[-1]):
                wanted.add(end)
                continue
            pair = slice(0, 2) if end == tuning.volts[0] else slice(-2, None)
            volts, freqs = tuning.volts[pair], tuning.freqs[pair]
            lock = float(np.clip(end + (target - tuning(end)) * (volts[1] - volts[0]) / (freqs[1] - freqs[0]),
                                 grid[0], grid[-1]))
        for volts in (lock - span, lock, lock + span):
            k = int(np.clip(np.searchsorted(points, volts) - 1, 0, points.size - 2))
            wanted.update(grid[max(k - 1, 0):k + 3])
    return wanted


def sweep(oscillator, asks, grid, park_v):
    """{(temp, code): Tuning} for asks {(temp, code): (targets, span)}, from as few grid voltages as fix them.

    Each curve starts at the grid voltages either side of the park voltage.
    """
    if not grid[0] <= park_v < grid[-1]:
        raise ValueError(f"the park voltage {park_v:.4f} V lies outside the sweep")
    start = {max(v for v in grid if v <= park_v), min(v for v in grid if v > park_v)}
    volts = {key: set(start) for key in asks}
    while True:
        oscillator.run({(temp, v, code) for (temp, code), chosen in volts.items() for v in chosen})
        tunings = {(temp, code): Tuning({v: oscillator.freqs[(temp, v, code)] for v in chosen})
                   for (temp, code), chosen in volts.items()}
        grown = False
        for key, (targets, span) in asks.items():
            needed = tuning_volts(tunings[key], targets, grid, span)
            if not needed <= volts[key]:
                volts[key] |= needed
                grown = True
        if not grown:
            return tunings


def band_code(park_freqs, target):
    """Code whose park frequency is nearest the target, as the band search keeps it."""
    return min(park_freqs, key=lambda c: abs(park_freqs[c] - target))


class Tuning:
    """Frequency against control voltage for one code, PCHIP through the sweep."""

    def __init__(self, points):
        self.volts = np.array(sorted(points))
        self.freqs = np.array([points[v] for v in self.volts])
        steps = np.diff(self.freqs)
        if not (np.all(steps < 0) or np.all(steps > 0)):
            raise ValueError("frequency is not monotonic over the control window")
        self.curve = PchipInterpolator(self.volts, self.freqs)

    def inside(self, volts):
        if not self.volts[0] - 1e-9 <= volts <= self.volts[-1] + 1e-9:
            raise ValueError(f"{volts:.4f} V lies beyond the sweep, {self.volts[0]:.2f} to {self.volts[-1]:.2f} V")
        return volts

    def __call__(self, volts):
        return float(self.curve(self.inside(volts)))

    def slope(self, volts):
        return float(self.curve.derivative()(self.inside(volts)))

    def reach(self, target):
        """(lock voltage, 0, None) inside the sweep; beyond it (None, shortfall in Hz, the end voltage).

        The frequency at each end is simulated, so a target past it lies past the end in truth as
        well, and no curve is extended beyond the points.
        """
        if not np.isfinite(target):
            raise ValueError("target must be finite")
        low, high = self.volts[0], self.volts[-1]
        if min(self.freqs) <= target <= max(self.freqs):
            # to 1e-12 V, so that sweep points away from the crossing do not move it
            return brentq(lambda v: self(v) - target, low, high, xtol=1e-12), 0.0, None
        ends = ((self.freqs[0], low), (self.freqs[-1], high))
        freq, end = min(ends, key=lambda item: abs(target - item[0]))
        return None, abs(target - freq), float(end)

    def lock(self, target):
        """Control voltage for the target, which must lie inside the sweep."""
        lock, short, end = self.reach(target)
        if lock is None:
            raise ValueError(f"{target / 1e9:.4f} GHz lies {short / 1e6:.1f} MHz beyond the sweep's end at {end:.2f} V")
        return lock


def bench_module(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def oscillator_startup(run_dir):
    """Start-up to 90 % of the final swing after osc_en, from the oscillator bench's own start-up deck."""
    bench = bench_module("osc")
    if not hasattr(bench, "write_startup_deck"):
        raise RuntimeError("the oscillator bench has no start-up deck")

    stops = (STARTUP_STOP_S, bench.T_STOP)
    for stop in stops:
        folder = run_dir / f"startup_{stop * 1e9:g}ns"
        deck = bench.write_startup_deck(folder, t_stop=stop)
        ngspice.run(deck, folder, folder / "startup.log")
        data = ngspice.read_wrdata(folder / "startup.txt", ["time", "vd"])
        try:
            delay, _ = oscstart.startup_time(data["time"], data["vd"], bench.T_ON, bench.SWING_WINDOW)
        except ValueError:
            if stop == stops[-1]:
                raise
            continue
        return delay, f"oscillator bench's start-up deck, {stop * 1e9:g} ns run"


# loop at one band

def trim_span(vdd):
    """Half the control step over which the logic counts for the gain trim."""
    return TRIM_DAC_CODES / 2 * vdd / 64


def logic_wake_cycles(folder):
    """Logic clock edges from the wake request to osc_en, the DAC's release and the divider's, from the RTL.

    benches/wake_count.sv runs odilc_ctrl in Icarus from SLEEP with its registers at reset, so
    the WAKE register's reset value and the synchronizer are those of the RTL.
    """
    folder = Path(folder).resolve() / "wake_count"
    folder.mkdir(parents=True, exist_ok=True)
    sources = [str(WAKE_BENCH)] + sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    build = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "wake_count.vvp")] + sources,
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise RuntimeError(f"iverilog failed on the wake count: {build.stderr.strip()[-500:]}")
    run = subprocess.run(["vvp", "-n", str(folder / "wake_count.vvp")], capture_output=True, text=True, cwd=folder)
    (folder / "wake_count.log").write_text(run.stdout + run.stderr)
    found = ngspice.figures(run.stdout)
    names = ("wake_cycles_reset", "osc_en_cycles", "dac_release_cycles", "divider_release_cycles")
    if run.returncode != 0 or "error" in run.stdout.lower() or any(len(found.get(name, [])) != 1 for name in names):
        raise RuntimeError(f"the wake count gave no cycles: {run.stdout.strip()[-300:]}")
    return {name: int(found[name][0]) for name in names}


def wake_timeline(cycles, refbuf, first_feedback, pump_wake, startup):
    """Times from the wake request to the loop's first comparison, and that comparison's time.

    The request to drop the divider's reset leaves the logic on a clock edge, refbuf releases
    the divider on the next rising reference edge (counted as a whole reference period), and the
    first compared feedback edge follows the release. The oscillator and the pump start on
    osc_en, and a loop that closes before either has woken is counted from its wake.
    """
    clock = 2 / F_REF
    times = {"osc_en": cycles["osc_en_cycles"] * clock,
             "dac_release": cycles["dac_release_cycles"] * clock,
             "divider_request": cycles["divider_release_cycles"] * clock}
    times["divider_release"] = times["divider_request"] + 1 / F_REF + refbuf
    times["first_comparison"] = times["divider_release"] + first_feedback
    times["pump_awake"] = times["osc_en"] + pump_wake
    times["oscillator_started"] = times["osc_en"] + startup
    close = max(times["first_comparison"], times["pump_awake"], times["oscillator_started"])
    return times, close


def trimmed_loop(tuning, target, vdd, filter_rc, pump_at, c2_at, delay, pump_trim_at):
    """Loop after the gain trim: the logic counts at DAC codes 8 apart around the lock voltage.

    The pump's own trim loop, which answers a move of vctrl, is another matter: pump_trim_at
    gives its state at the pump code and lock voltage.
    """
    lock_v = tuning.lock(target)
    half = trim_span(vdd)
    counts = round(abs(tuning(lock_v + half) - tuning(lock_v - half)) / COUNT_HZ)

    # the logic knows neither VDD nor the unit current, so it trims against design values
    kvco_seen = counts * COUNT_HZ / (TRIM_DAC_CODES * VDD_DESIGN / 64)
    code = loop.pump_code(kvco_seen, unit=UNIT_A)
    r1, c1, _ = filter_rc
    system = loop.Loop(icp=pump_at(code, lock_v), kvco=abs(tuning.slope(lock_v)), r1=r1, c1=c1,
                       c2=c2_at(code, lock_v), n=32, f_ref=F_REF, delay=delay,
                       **pump_trim_at(code, lock_v).loop_fields())
    return system, lock_v, code


def drift_case(tuning, target, park_v, vdd, window):
    """Lock voltage of a moved case, or where it is bounded when the target lies beyond the sweep.

    Returns (volts counted, text). Past an end the lock voltage, if the loop can reach one at
    all, lies between that end and the rail beyond it, so the rail is counted: the margin
    printed is then never better than the truth.
    """
    low, high = window
    lock, short, end = tuning.reach(target)
    if lock is not None:
        edge = "low" if lock - low < high - lock else "high"
        return lock, f"lock {lock:.3f} V, {loop.drift_margin([lock], low, high) * 1e3:+.1f} mV from the {edge} edge"
    rail = 0.0 if end < park_v else vdd
    edge, nearest = ("low", low) if end < park_v else ("high", high)
    return rail, (f"beyond the sweep, {short / 1e6:.1f} MHz short at {end:.2f} V, so more than "
                  f"{abs(end - nearest) * 1e3:.0f} mV outside the {edge} edge; counted at the {rail:.2f} V rail, "
                  f"{loop.drift_margin([rail], low, high) * 1e3:+.1f} mV")


def report_cpu(run_dir):
    """CPU of every ngspice run into cpu_by_deck.txt, and a line for each kind of deck."""
    rows = [(str(Path(deck).resolve().relative_to(run_dir)), seconds) for deck, seconds in ngspice.spent]
    (run_dir / "cpu_by_deck.txt").write_text("".join(f"{seconds:8.1f}  {deck}\n" for deck, seconds in rows))
    kinds = {}
    for deck, seconds in rows:
        count, total = kinds.get(Path(deck).stem, (0, 0.0))
        kinds[Path(deck).stem] = (count + 1, total + seconds)
    for kind, (count, total) in sorted(kinds.items(), key=lambda item: -item[1][1]):
        print(f"cpu of {kind} decks: {total:.1f} s in {count} runs")


def main():
    run_dir = Path(setting("SIGNOFF_DIR")).resolve()
    corner = setting("SIGNOFF_CORNER")
    vdd = float(setting("SIGNOFF_VDD"))
    temp = float(setting("SIGNOFF_TEMP"))
    temps = sorted({temp, *TEMPERATURES})
    park_v = park_voltage(vdd)
    grid = sweep_grid()

    # band codes at every temperature, then the tuning of each code that the loop or the drift case uses
    oscillator = Oscillator(run_dir)
    park = park_scan(oscillator, temps, park_v, temp)
    asks = {}
    for target in TARGETS:
        targets, _ = asks.setdefault((temp, band_code(park[temp], target)), ([], trim_span(vdd)))
        targets.append(target)
    for start, end in (TEMPERATURES, TEMPERATURES[::-1]):
        for target in TARGETS:
            targets, _ = asks.setdefault((end, band_code(park[start], target)), ([], 0.0))
            targets.append(target)
    tunings = sweep(oscillator, asks, grid, park_v)
    print(f"corner: {corner}, {vdd} V, {temp:g} C")
    print(f"band search parked at DAC code {PARK_CODE}, {park_v:.4f} V; sweep {grid[0]:.2f} to {grid[-1]:.2f} V")
    print(f"oscillator: {len(oscillator.freqs)} code and voltage points in {oscillator.rounds} rounds")

    # lock window: the pump's compliance and the logic's check at its two DAC codes; the wincmp
    # deck's third level is the precharge deck's lock code, for the precharge's mismatch
    levels = WINDOW_CODES + (blocks.precharge_lock_code(vdd),)
    thresholds = blocks.window_thresholds(run_dir, levels)
    (low_code, high_code) = WINDOW_CODES
    logic = (thresholds[low_code]["ref_v"] + thresholds[low_code]["below_mv"] * 1e-3,
             thresholds[high_code]["ref_v"] + thresholds[high_code]["above_mv"] * 1e-3)
    window = loop.lock_window(PUMP_WINDOW, logic)
    print(f"lock window: pump {PUMP_WINDOW[0]:.2f} to {PUMP_WINDOW[1]:.2f} V; logic below clear at code {low_code} "
          f"(DAC {thresholds[low_code]['ref_v']:.4f} V, {low_code / 64 * vdd:.4f} V ideal, trips "
          f"{thresholds[low_code]['below_mv']:+.2f} mV) and above clear at code {high_code} "
          f"(DAC {thresholds[high_code]['ref_v']:.4f} V, {high_code / 64 * vdd:.4f} V ideal, trips "
          f"{thresholds[high_code]['above_mv']:+.2f} mV), {logic[0]:.4f} to {logic[1]:.4f} V; "
          f"window {window[0]:.4f} to {window[1]:.4f} V (wincmp deck)")

    # every model input from a deck run here at this corner
    filter_rc = blocks.filter_values(run_dir)
    r1, c1, c2_filter = filter_rc
    print(f"filter: R1 {r1 / 1e3:.3f} kohm, C1 {c1 * 1e12:.3f} pF, C2 {c2_filter * 1e12:.3f} pF (lpf deck)")
    tank_to_i, i_to_feedback = blocks.divider_latency(run_dir)
    detector = blocks.pfd_latency(run_dir)
    delay = loop.loop_delay(F_REF, tank_to_i + i_to_feedback + detector)
    print(f"loop delay: {delay * 1e9:.3f} ns, half a reference period, tank to I {tank_to_i * 1e12:.0f} ps and "
          f"I to feedback {i_to_feedback * 1e12:.0f} ps paired by count (divider deck), reference to UP "
          f"{detector * 1e12:.0f} ps (pfd deck)")
    release = blocks.release_error(run_dir)
    first_feedback = blocks.first_feedback(run_dir)
    refbuf = blocks.refbuf_latency(run_dir)
    pump_wake = blocks.pump_wake(run_dir)
    startup, startup_source = oscillator_startup(run_dir)
    precharge = blocks.precharge_errors(run_dir, levels, vdd, PRECHARGE_SEEDS)
    cycles = logic_wake_cycles(run_dir)
    print(f"release error {release * 1e12:.0f} ps and first compared feedback edge {first_feedback * 1e9:.3f} ns "
          f"after the release (release deck); refbuf release {refbuf * 1e12:.0f} ps after its reference edge "
          f"(refbuf deck); pump wake {pump_wake * 1e9:.0f} ns (cp deck); oscillator start-up {startup * 1e9:.0f} ns "
          f"({startup_source})")
    print(f"C1 error {precharge['c1_nominal'] * 1e3:+.2f} mV and C2 error {precharge['c2_nominal'] * 1e3:+.2f} mV "
          f"on wake (precharge deck); worst of seeds {', '.join(str(seed) for seed in PRECHARGE_SEEDS)} is seed "
          f"{precharge['seed']}, window centre moved {precharge['shift'] * 1e3:+.2f} mV (wincmp deck), so C1 "
          f"{precharge['c1'] * 1e3:+.2f} mV and C2 {precharge['c2'] * 1e3:+.2f} mV")
    print(f"logic from the wake request (odilc_ctrl in Icarus, WAKE register {cycles['wake_cycles_reset']} at reset): "
          f"osc_en at clock edge {cycles['osc_en_cycles']}, DAC released at {cycles['dac_release_cycles']}, "
          f"divider reset request dropped at {cycles['divider_release_cycles']}")

    def pump_at(code, volts):
        return blocks.pump_current(run_dir, code, volts)[0]

    def pump_trim_at(code, volts):
        trim = blocks.pump_trim(run_dir, code, volts)
        print(f"  {trim.describe()}")
        return trim

    def c2_seen(band, code, volts):
        gates = oscfit.run(run_dir / f"gates_{band}", setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST"),
                           band, [round(volts, 4)])[0]["c_var"]
        load = blocks.control_load(run_dir, volts, code)
        print(f"  C2 as vctrl sees it: filter {c2_filter * 1e12:.3f}, varactor gates {gates * 1e12:.3f} (settle_osc deck), "
              f"pump, DAC switch, comparator and wiring {load * 1e12:.3f} pF (vctrl_load deck)")
        return c2_filter + gates + load

    times, close = wake_timeline(cycles, refbuf, first_feedback, pump_wake, startup)
    print("wake request to: " + ", ".join(f"{name.replace('_', ' ')} {value * 1e9:.0f} ns" for name, value in times.items())
          + f"; loop closes at {close * 1e9:.0f} ns")

    # bandwidth and margin per band
    bandwidths, margins, relocks, bands = [], [], [], []
    for target in TARGETS:
        code = band_code(park[temp], target)
        system, lock_v, pump = trimmed_loop(tunings[(temp, code)], target, vdd, filter_rc, pump_at,
                                            lambda pump, volts, band=code: c2_seen(band, pump, volts), delay,
                                            pump_trim_at)
        bands.append((target, code, lock_v, pump, system))
        bandwidths.append(loop.bandwidth(system))
        margins.append(loop.phase_margin(system))
        settling = loop.relock(system, release=release, c1_error=precharge["c1"], c2_error=precharge["c2"])
        relocks.append(close + settling)
        print(f"band {target / 1e9:.2f} GHz: code {code} ({park[temp][code] / 1e9:.4f} GHz parked), lock {lock_v:.3f} V, "
              f"Kvco {system.kvco / 1e6:.1f} MHz/V, pump code {pump}, Icp {system.icp * 1e6:.1f} uA (cp deck), "
              f"C2 {system.c2 * 1e12:.3f} pF, crossover {loop.crossover(system) / 1e6:.2f} MHz, settling "
              f"{settling * 1e6:.3f} us after the loop closes")

    # calibrated at one temperature end, moved to the other with codes held
    drift = []
    for start, end in ((TEMPERATURES[0], TEMPERATURES[1]), (TEMPERATURES[1], TEMPERATURES[0])):
        for target in TARGETS:
            code = band_code(park[start], target)
            volts, text = drift_case(tunings[(end, code)], target, park_v, vdd, window)
            drift.append(volts)
            print(f"drift calibrated at {start:g} C, moved to {end:g} C, {target / 1e9:.2f} GHz: code {code} "
                  f"({park[start][code] / 1e9:.4f} GHz parked at {park_v:.3f} V), {text}")

    for value in bandwidths:
        print(f"bw_mhz = {value / 1e6:.4f}")
    for value in margins:
        print(f"pm_deg = {value:.3f}")
    print(f"relock_us = {max(relocks) * 1e6:.4f}")
    print(f"drift_margin_mv = {loop.drift_margin(drift, *window) * 1e3:.2f}")

    # jitter from device noise at each band's own code, lock voltage and pump code; an estimate
    device_noise = bench_module("jitter").DeviceNoise(run_dir / "jitter", vdd)
    lock_bench, lock_checks = bench_module("lockcheck"), {}
    for target, code, lock_v, pump, system in bands:
        held = round(lock_v, 3)
        if held not in lock_checks:
            checks, lock_checks[held] = lock_bench.window(run_dir / f"lockcheck_{held * 1e3:.0f}mv", held, vdd)
            print(f"lock check at {held:.3f} V (lockcheck deck): " + ", ".join(
                f"{name} {item['charge'] * 1e15:+.2f} fC, worst 1 us {item['interval'] * 1e15:+.3f} fC"
                for name, item in checks.items()))
        figures = device_noise.estimate(system, f"jitter_{target / 1e9:.2f}", band=code, lock_v=lock_v,
                                        f_lock=target, code=pump, lock_check=lock_checks[held])
        shares = ", ".join(f"{jitter.NAMES.get(name[7:-4], name[7:-4])} {value:.1f} %"
                           for name, value in figures.items() if name.startswith("jitter_") and name.endswith("_pct"))
        print(f"jitter at {target / 1e9:.2f} GHz, estimate from device noise: {figures['jitter_ps']:.3f} ps rms "
              f"({shares}); band {code} at {lock_v:.3f} V, pump code {pump}; oscillator "
              f"{figures['osc_pn_1mhz_dbc']:.1f} dBc/Hz at 1 MHz free-running; tail {figures['tail_ma']:.3f} mA, "
              f"{figures['tail_khz_per_ua']:.1f} kHz/uA, {figures['tail_noise_na_1mhz']:.3f} nA/rtHz at 1 MHz "
              f"({figures['tail_ref_noise_pct_1mhz']:.0f} % from vrbias)")
        print(f"lock check at {target / 1e9:.2f} GHz: {figures['jitter_ps'] * np.sqrt(figures['jitter_lock_check_pct'] / 100) * 1e3:.2f} "
              f"fs rms in the band, through the loop's transfer from vctrl at Icp {system.icp * 1e6:.1f} uA")
        print(f"jitter_ps = {figures['jitter_ps']:.4f}")

    report_cpu(run_dir)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
