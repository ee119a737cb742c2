"""Figures of the block decks, run at the corner from the loop and model benches."""

import os
import re
from pathlib import Path

import numpy as np

from model import lockrun, measure, ngspice, trim

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

# The reference edge that the release deck compares with comes near 14 ns, and its own check
# fails any feedback edge a third of a reference period (2.2 ns) or more from it. The release
# runs here step up to 20 ps, four times the deck's own limit, which cuts their time by more
# than half and moves the worst edge by about 1.4 ps of 400.
RELEASE_STOP_S = 17e-9
RELEASE_STEP_S = 20e-12


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise RuntimeError(f"{name} is not set")
    return value


_runs = {}


def corner_deck(name, folder, params=None, wanted=(), edit=None, sample=None):
    """Run benches/NAME.sp with the corner's header and cells; a missing deck raises.

    A deck is run once for each set of parameters in one bench run. edit, when given, turns the
    deck's text into the one that is run, which is kept in the run's folder as source/NAME.sp.
    sample, a seed of 1 or more, runs the deck with the kit's mismatch drawn by that seed.
    """
    deck = BENCHES / f"{name}.sp"
    if not deck.is_file():
        raise RuntimeError(f"benches/{name}.sp is missing")
    key = (name, str(folder), tuple(sorted((params or {}).items())), edit, sample)
    if key not in _runs:
        run_folder = deck_folder(name, folder, params, sample)
        header = setting("SIGNOFF_HEADER")
        if sample is not None:
            header = mismatch_header(header, sample, run_folder)
        if edit is not None:
            source = run_folder / "source" / deck.name
            source.parent.mkdir(parents=True, exist_ok=True)
            source.write_text(edit(deck.read_text()))
            deck = source
        _runs[key] = ngspice.run_block_deck(deck, run_folder, header, setting("SIGNOFF_NETLIST"), params)
    found = _runs[key]
    missing = [figure for figure in wanted if figure.lower() not in found]
    if missing:
        raise ValueError(f"benches/{name}.sp printed no {', '.join(missing)}")
    return found


def deck_folder(name, folder, params=None, sample=None):
    """Where corner_deck runs benches/NAME.sp with these parameters."""
    label = name + "".join(f"_{k}{v:g}" for k, v in sorted((params or {}).items()))
    return Path(folder) / (label + (f"_seed{sample}" if sample is not None else ""))


def mismatch_header(header, seed, folder):
    """A copy of the corner's header with the kit's mismatch switched on and drawn by seed.

    The kit's mismatch sections differ from the plain ones only in MC_MM_SWITCH, and the header
    sets the seed in its .option line, as signoff's own samples do.
    """
    if int(seed) != seed or seed < 1:
        raise ValueError(f"a mismatch seed is 1 or more, not {seed}")
    text = Path(header).read_text()
    switch = re.compile(r"^(\.param\s+MC_MM_SWITCH\s*=\s*)0\s*$", re.MULTILINE | re.IGNORECASE)
    option = re.compile(r"^(\.option\s+seed\s*=\s*)\d+", re.MULTILINE | re.IGNORECASE)
    if len(switch.findall(text)) != 1 or len(option.findall(text)) != 1:
        raise ValueError(f"{header} does not set MC_MM_SWITCH=0 and a seed once each")
    text = option.sub(lambda match: f"{match.group(1)}{int(seed)}", switch.sub(r"\g<1>1", text))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder.resolve() / f"header_seed{int(seed)}.spice"
    path.write_text(text)
    return path


def one(found, name, deck):
    values = found.get(name.lower(), [])
    if len(values) != 1:
        raise ValueError(f"{deck} printed {len(values)} values of {name}, not one")
    return values[0]


def filter_values(folder):
    """R1, C1 and C2 of the filter as vctrl sees them, from the lpf deck."""
    found = corner_deck("lpf", folder, wanted=("r1_kohm", "c1_pf", "c2_pf"))
    return one(found, "r1_kohm", "lpf") * 1e3, one(found, "c1_pf", "lpf") * 1e-12, one(found, "c2_pf", "lpf") * 1e-12


def control_load(folder, vctrl, pump_code):
    """Capacitance on vctrl of the pump output, the parked DAC switch, the comparator and wiring."""
    found = corner_deck("vctrl_load", folder, {"vctrl_v": vctrl, "pump_code": pump_code}, ("c_load_pf",))
    return one(found, "c_load_pf", "vctrl_load") * 1e-12


def pump_current(folder, code, vout, vdd=None, r1=None):
    """Pump current at the code and output voltage, and where it came from: the cp deck.

    vdd and r1 are not read; the loop bench still passes them.
    """
    found = corner_deck("cp", folder, {"code": code, "vout": vout}, ("icp_ua",), edit=pump_operating_points)
    return one(found, "icp_ua", "cp") * 1e-6, "cp deck"


def pump_trim(folder, code, vout):
    """The trim loop's extra charge after a step of the pump's output, fitted: the cp_trim deck."""
    found = corner_deck("cp_trim", folder, {"code": code, "vout": vout}, ("trim_q_fc", "trim_dv_mv"))
    return trim.fit(np.array(found["trim_q_fc"]) * 1e-15, one(found, "trim_dv_mv", "cp_trim") * 1e-3)


def pump_operating_points(text):
    """The cp deck without its wake transients, which give no pump current."""
    lines = text.splitlines()
    loops = [k for k, line in enumerate(lines) if re.match(r"\s*foreach\s+\w+\s+\$wake_names\b", line)]
    if len(loops) != 1:
        raise ValueError(f"the cp deck holds {len(loops)} wake loops, not one")
    del lines[loops[0]:block_end(lines, loops[0]) + 1]

    # then every line after the title that names a wake figure, an if block as a whole
    kept, k = lines[:1], 1
    while k < len(lines):
        if "wake" in lines[k].lower():
            if re.match(r"\s*(if|foreach|while)\s", lines[k]):
                k = block_end(lines, k)
        else:
            kept.append(lines[k])
        k += 1
    if sum(1 for line in kept if re.match(r"\s*tran\s", line)):
        raise ValueError("the cp deck runs a transient outside its wake loop")
    if not any("icp_ua" in line for line in kept):
        raise ValueError("the cp deck prints no icp_ua")
    return "\n".join(kept) + "\n"


def pump_wake_runs(text):
    """The cp deck with only the wake runs from the enable, which give wake_ns."""
    lines = text.splitlines()
    names = [k for k, line in enumerate(lines) if re.match(r"\s*set\s+wake_names\s*=", line)]
    if len(names) != 1:
        raise ValueError(f"the cp deck sets its wake runs {len(names)} times, not once")
    match = re.search(r"\(([^)]*)\)", lines[names[0]])
    runs = match.group(1).split() if match else []
    kept = [name for name in runs if name.startswith("en_")]
    if not kept or runs[:len(kept)] != kept:
        raise ValueError(f"the cp deck's wake runs do not start with the enable runs: {runs}")

    # the loop tells the runs apart by their place in the list, so only a tail may go
    lines[names[0]] = lines[names[0]][:match.start(1)] + " " + " ".join(kept) + " " + lines[names[0]][match.end(1):]
    dropped = [name for name in runs if name not in kept]
    return "\n".join(line for line in lines
                     if not any(f"wake_{name}" in line for name in dropped)) + "\n"


def pump_wake(folder):
    """Pump wake from its enable, worst of up and down, from the cp deck."""
    found = corner_deck("cp", folder, wanted=("wake_ns",), edit=pump_wake_runs)
    return worst_of(found["wake_ns"]) * 1e-9


def release_error(folder):
    """Worst release error of the divider, either side of the reference edge, from the release deck."""
    found = corner_deck("release", folder, wanted=("release_early_ps", "release_late_ps"), edit=release_sweep)
    values = [abs(value) for name in ("release_early_ps", "release_late_ps") for value in found[name]]
    return worst_of(values) * 1e-12


def first_feedback(folder):
    """Longest time from the divider's release to the first feedback edge that the detector compares."""
    found = corner_deck("release", folder, wanted=("first_fb_ps",), edit=release_sweep)
    return worst_of(found["first_fb_ps"]) * 1e-12


def release_sweep(text, stop=RELEASE_STOP_S, step=RELEASE_STEP_S):
    """The release deck cut to its phase sweep, each phase's run ending at stop with steps up to step.

    The toggle check after the sweep gives no release figure, so it goes, and the runs end once
    the edges that the release figures compare are past. Each phase also echoes first_fb_ps, the
    first compared feedback edge less the divider's release.
    """
    lines = text.splitlines()
    loops = [k for k, line in enumerate(lines) if re.match(r"\s*while\s", line)]
    if len(loops) != 1:
        raise ValueError(f"the release deck holds {len(loops)} phase loops, not one")
    first = loops[0]
    last = block_end(lines, first)
    checks = [k for k in range(last + 1, len(lines)) if lines[k].split()[:2] == ["if", "bad"]]
    if not checks:
        raise ValueError("the release deck has no failure check after its phase loop")
    lines = lines[:last + 1] + [line for line in lines[checks[0]:] if "toggle_ratio" not in line]

    runs = [k for k in range(first, last + 1) if re.match(r"\s*tran\s", lines[k])]
    if len(runs) != 1 or sum(1 for line in lines if re.match(r"\s*tran\s", line)) != 1:
        raise ValueError("the release deck's phase loop must hold its only transient")
    words = lines[runs[0]].split()
    if len(words) not in (3, 4, 5) or (len(words) > 3 and spice_number(words[3]) != 0):
        raise ValueError(f"the release deck's transient must start at zero: {lines[runs[0]].strip()}")
    if spice_number(words[2]) < stop:
        raise ValueError(f"the release deck's transient ends before {stop * 1e9:g} ns")
    words = words[:2] + [f"{stop:g}", "0", f"{step:g}"]
    indent = lines[runs[0]][:len(lines[runs[0]]) - len(lines[runs[0]].lstrip())]
    lines[runs[0]] = indent + " ".join(words)

    # each phase's first compared feedback edge after the release, for the relock count
    errors = [k for k in range(first, last + 1) if re.fullmatch(r"\s*let error = t_fb - t_cmp\s*", lines[k])]
    if len(errors) != 1:
        raise ValueError("the release deck's phase loop must take its error once, as t_fb - t_cmp")
    lines[errors[0] + 1:errors[0] + 1] = ["    let first_fb_ps = (t_fb - t_rel) * 1e12",
                                           "    echo \"first_fb_ps = $&first_fb_ps\""]
    return "\n".join(lines) + "\n"


def block_end(lines, start):
    """Index of the end that closes the control block opened on lines[start]."""
    depth = 0
    for k in range(start, len(lines)):
        words = lines[k].split()
        if words and words[0].lower() in ("foreach", "while", "repeat", "dowhile", "if"):
            depth += 1
        elif words and words[0].lower() == "end":
            depth -= 1
            if depth == 0:
                return k
    raise ValueError(f"no end to the block at line {start + 1}")


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(word):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?s?", word.lower())
    if not match:
        raise ValueError(f"{word} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def window_thresholds(folder, codes, sample=None):
    """The window comparator at each DAC code: the DAC's output and where above and below trip from it.

    Returns {code: {"ref_v", "above_mv", "below_mv"}}. The wincmp deck runs with its three
    levels moved to the codes given (at most three), and without its decision and disable
    transients, which give none of these figures. sample draws the kit's mismatch by that seed.
    """
    codes = tuple(codes)
    vdd = float(setting("SIGNOFF_VDD"))
    found = corner_deck("wincmp", folder, wanted=("above_mv", "below_mv", "dac_ref_v"),
                        edit=WindowLevels(codes, vdd), sample=sample)
    levels = WindowLevels(codes, vdd).levels
    figures = {}
    for name in ("above_mv", "below_mv", "dac_ref_v"):
        values = found[name]
        if len(values) != len(levels):
            raise ValueError(f"the wincmp deck printed {len(values)} values of {name}, not {len(levels)}")
        figures[name] = values
    result = {}
    for k, code in enumerate(codes):
        ref_v = figures["dac_ref_v"][k]
        if abs(ref_v - code / 64 * vdd) > 0.5 * vdd / 64:
            raise ValueError(f"the wincmp deck's DAC gave {ref_v:.4f} V at code {code}, not near {code / 64 * vdd:.4f} V")
        result[code] = {"ref_v": ref_v, "above_mv": figures["above_mv"][k], "below_mv": figures["below_mv"][k]}
    return result


class WindowLevels:
    """Edit of the wincmp deck: its threshold levels at the given DAC codes, and its transients cut."""

    def __init__(self, codes, vdd):
        if not 1 <= len(codes) <= 3 or not all(int(code) == code and 0 <= code <= 63 for code in codes):
            raise ValueError(f"window codes must be one to three DAC codes, not {codes}")
        # the deck rounds each level to a code, so the spare levels repeat the last code
        self.codes = tuple(int(code) for code in codes)
        self.levels = list(self.codes) + [self.codes[-1]] * (3 - len(self.codes))
        self.vdd = vdd

    def __hash__(self):
        return hash((self.codes, self.vdd))

    def __eq__(self, other):
        return isinstance(other, WindowLevels) and (self.codes, self.vdd) == (other.codes, other.vdd)

    def __call__(self, text):
        lines = text.splitlines()
        levels = [k for k, line in enumerate(lines) if re.fullmatch(r"\s*let levels\[\d\] = \S+\s*", line)]
        loops = [k for k, line in enumerate(lines) if re.fullmatch(r"\s*while k < 3\s*", line)]
        refs = [k for k, line in enumerate(lines) if re.fullmatch(r"\s*let refv = v\(ref\)\s*", line)]
        nominal = [k for k, line in enumerate(lines) if re.fullmatch(r"\s*let nominal = v\(mm\) lt 0\.5\s*", line)]
        if len(levels) != 3 or len(loops) != 2 or len(nominal) != 1 or not refs or refs[0] < loops[0]:
            raise ValueError("the wincmp deck's threshold loop is not the one this edit knows")
        for k, code in zip(levels, self.levels):
            lines[k] = f"let levels[{lines[k].split('[')[1][0]}] = {code / 64 * self.vdd:.6f}"
        lines[nominal[0]] = "let nominal = 0"
        lines.insert(refs[0] + 1, "  echo dac_ref_v = $&refv")
        return "\n".join(lines) + "\n"


def precharge_wake(text):
    """The precharge deck, also echoing C2 (vctrl) against the locked vctrl over C1's wake window."""
    lines = text.splitlines()
    c1 = [k for k, line in enumerate(lines) if re.fullmatch(r"\s*let c1_error_mv = \(c1_wake - lock_v\) \* 1000\s*", line)]
    echo = [k for k, line in enumerate(lines) if re.fullmatch(r"\s*echo c1_error_mv = \$&c1_error_mv\s*", line)]
    if len(c1) != 1 or len(echo) != 1 or echo[0] < c1[0]:
        raise ValueError("the precharge deck's wake figure is not the one this edit knows")
    lines.insert(echo[0] + 1, "echo c2_error_mv = $&c2_error_mv")
    lines[c1[0] + 1:c1[0] + 1] = ["meas tran c2_wake avg v(vctrl) from=$&t_from to=$&t_end",
                                  "let c2_error_mv = (c2_wake - lock_v) * 1000"]
    return "\n".join(lines) + "\n"


def precharge_lock_code(vdd):
    """DAC code nearest the precharge deck's own lock voltage."""
    match = re.search(r"^\.param\b.*\bvctrl_v=([0-9.]+)", (BENCHES / "precharge.sp").read_text(), re.MULTILINE)
    if not match:
        raise ValueError("benches/precharge.sp sets no .param vctrl_v")
    return int(round(float(match.group(1)) / vdd * 64))


def precharge_errors(folder, codes, vdd, seeds):
    """C1 and C2 against the locked vctrl on wake, nominal and at the worst of the fixed seeds, in volts.

    The precharge parks the DAC at the mean of the comparator's two edges, so a mismatch sample
    moves C1 and C2 by the shift of the window's centre at the lock code, which the wincmp deck
    gives at a fraction of the precharge deck's time. codes are the wincmp levels run for the
    lock window; the last must be the precharge deck's lock code.
    """
    found = corner_deck("precharge", folder, wanted=("c1_error_mv", "c2_error_mv"), edit=precharge_wake)
    c1 = one(found, "c1_error_mv", "precharge") * 1e-3
    c2 = one(found, "c2_error_mv", "precharge") * 1e-3
    lock = codes[-1]
    if lock != precharge_lock_code(vdd):
        raise ValueError(f"the last window code must be the precharge deck's lock code {precharge_lock_code(vdd)}")

    def centre(sample):
        level = window_thresholds(folder, codes, sample)[lock]
        return 0.5 * (level["above_mv"] + level["below_mv"]) * 1e-3

    nominal = centre(None)
    shifts = {seed: centre(seed) - nominal for seed in seeds}
    seed = max(shifts, key=lambda key: max(abs(c1 - shifts[key]), abs(c2 - shifts[key])))
    return {"c1_nominal": c1, "c2_nominal": c2, "seed": seed, "shift": shifts[seed],
            "c1": c1 - shifts[seed], "c2": c2 - shifts[seed]}


def worst_of(values):
    array = np.asarray(values, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise ValueError("no finite figure to take the worst of")
    return float(np.max(array))


# loop latency

# The divider deck's counter is released at 3.5 ns and its first feedback edge comes near 10 ns,
# so its run stops at 13 ns. A stop keeps the deck's own end: a shorter tstop failed on a step
# too small at the end of the run at several lengths (13 to 15 ns at tt).
DIVIDER_STOP_S = 13e-9

# tspc16 is released in state 5 and out rises on the step from 8 to 7, the 14th counted I edge
FIRST_FEEDBACK_COUNT = 14
# the first I edge after the release that can race the reset's release through the counter
RELEASE_RACE_S = 0.1e-9
# how far a whole count's slip may stray from whole I periods
RIPPLE_SLIP_S = 5e-12
DIVIDER_PROBES = ["v(in_p)", "v(in_n)", "v(ip)", "v(in)", "v(ck_i)", "v(rst_n)", "v(fb_pfd)",
                  "v(xcnt.q1)", "v(xcnt.q2)", "v(xcnt.q3)", "v(xcnt.q4)"]


def divider_latency_run(text):
    """The divider deck with the detector's input inverters and tspc8 on its feedback, as in the top
    level, and the nets that the latency needs written to latency.txt."""
    lines = text.splitlines()
    control = [k for k, line in enumerate(lines) if line.strip() == ".control"]
    runs = [k for k, line in enumerate(lines) if line.strip() == "run"]
    counters = [k for k, line in enumerate(lines) if re.match(r"\s*xcnt\s+vdd_cnt\s+0\s+ck_i\s+rst_n\s+fb\s+tspc16\s*$", line)]
    if len(control) != 1 or len(runs) != 1 or len(counters) != 1 or not control[0] < runs[0]:
        raise ValueError("the divider deck's counter or run is not the one this edit knows")
    lines[runs[0]:runs[0] + 1] = [f"stop when time > {DIVIDER_STOP_S:g}", "run",
                                  "wrdata latency.txt " + " ".join(DIVIDER_PROBES)]
    lines[control[0]:control[0]] = [
        "xcount vdd_cnt 0 fb rst_n div8 tspc8",
        "xfbinv1 fb 0 0 vdd_cnt vdd_cnt fb_mid sky130_fd_sc_hd__clkinv_2",
        "xfbinv2 fb_mid 0 0 vdd_cnt vdd_cnt fb_pfd sky130_fd_sc_hd__clkinv_4",
        "xfbload fb_pfd vdd_cnt vdd_cnt 0 0 vdd_cnt vdd_cnt qd qdb sky130_fd_sc_hd__dfrbp_1",
        "cw_fb_div fb 0 20f",
        "cw_fb_pfd fb_pfd 0 3f",
        ""]
    return "\n".join(lines) + "\n"


def divider_latency(folder):
    """Tank to I clock and I clock to the detector's feedback input, from the divider deck."""
    corner_deck("divider", folder, edit=divider_latency_run)
    path = deck_folder("divider", folder) / "latency.txt"
    data = ngspice.read_wrdata(path, ["time"] + DIVIDER_PROBES)
    return paired_divider_latency(data["time"], data["v(in_p)"] - data["v(in_n)"], data["v(ip)"] - data["v(in)"],
                                  data["v(ck_i)"], data["v(rst_n)"], data["v(fb_pfd)"],
                                  [data[f"v(xcnt.q{k})"] for k in range(1, 5)])


def paired_divider_latency(time, tank, toggle, clock, release, feedback, stages):
    """Tank to I clock and I clock to the first feedback edge after the release, each edge paired with its cause.

    tank and toggle (the CML divider's I output) are differential, the rest single-ended, and
    stages holds tspc16's q1 to q4. The I clock's edge follows the tank crossing that toggled the
    CML divider, which must come within half a tank period for the divider to divide, so that
    pair is the latest crossing before. The feedback edge is paired with the I edge that the
    counter's count says made it, the FIRST_FEEDBACK_COUNT-th after the release, and the ripple
    back through the counter's stages must give the same edge.
    """
    half = 0.5 * float(np.max(release))

    def edges(wave, edge="rise"):
        return measure.crossings(time, wave, half, edge)

    def both(wave, level):
        return np.sort(np.concatenate([measure.crossings(time, wave, level, edge) for edge in ("rise", "fall")]))

    clock_edges = edges(clock)
    released = edges(release)
    fed = edges(feedback)
    if released.size != 1 or not np.any(fed > released[0]):
        raise ValueError("no feedback edge after the divider's release")
    first_feedback = fed[fed > released[0]][0]

    # tank to I over the I edges after the release, each through the CML divider's toggle
    toggles = measure.crossings(time, toggle, 0.0, "rise")
    after = clock_edges[(clock_edges > released[0]) & (clock_edges < first_feedback)]
    tank_to_i = (lockrun.stage_delay(both(tank, 0.0), toggles[toggles < after[-1]])
                 + lockrun.stage_delay(toggles, after))

    # I to feedback by count, and the same edge found back through the ripple
    q1 = both(stages[0], half)
    first = lockrun.latest_before(q1[q1 > released[0]][0], clock_edges)
    rippled = lockrun.latest_before(first_feedback, edges(stages[3], "fall"))
    for stage in stages[2::-1]:
        rippled = lockrun.latest_before(rippled, edges(stage))
    rippled = lockrun.latest_before(rippled, clock_edges)

    # An I edge just after the release can toggle q1 without being the counter's first: one
    # 20 ps after it did so in the loop bench's hold run at tt, and the count then starts on
    # the edge after it.
    starts = [first]
    if first - released[0] < RELEASE_RACE_S:
        starts.append(float(clock_edges[clock_edges > first][0]))
    # Where the racing edge was counted and the path is shorter than an I period (fast corner),
    # the later start pairs the feedback edge with an I edge after it: that start is no match.
    counted = []
    for start in starts:
        try:
            counted.append(lockrun.counted_delay(clock_edges, [first_feedback], start, FIRST_FEEDBACK_COUNT))
        except ValueError:
            if start == first:
                raise
    matches = [delay for delay in counted if abs(first_feedback - rippled - delay) <= 1e-12]

    # A release that races an I edge can also leave the counter a whole count off the preset:
    # q1 toggled and toggled back at once at fast and slow, and the ripple back from the feedback
    # edge then lands a whole I period before the counted edge. The ripple is the edge that made
    # the feedback edge, so its delay stands when it differs from the count by whole periods.
    if not matches and first - released[0] < RELEASE_RACE_S:
        period = float(np.median(np.diff(clock_edges[clock_edges > released[0]][:8])))
        whole = (first_feedback - rippled - counted[0]) / period
        if round(whole) != 0 and abs(whole - round(whole)) * period <= RIPPLE_SLIP_S:
            matches = [first_feedback - rippled]
    if not matches:
        raise ValueError(f"the counter's ripple gives {(first_feedback - rippled) * 1e12:.0f} ps from I to feedback, "
                         f"the count {counted[0] * 1e12:.0f} ps: its preset is not the count this bench knows")
    return tank_to_i, matches[0]


def pfd_latency_run(text):
    """The pfd deck, also echoing the reference-to-UP delay of its two cycles without phase error."""
    lines = text.splitlines()
    echo = [k for k, line in enumerate(lines) if line.strip().startswith("echo up_upb_skew_ps")]
    found = [k for k, line in enumerate(lines) if line.strip() == "if found < 2"]
    measures = [k for k, line in enumerate(lines) if re.fullmatch(r"\s*meas tran up_on_\$k when v\(up\)=half rise=\$k\s*", line)]
    if len(echo) != 1 or len(found) != 1 or len(measures) != 1 or not measures[0] < found[0] < echo[0]:
        raise ValueError("the pfd deck's edge measures are not the ones this edit knows")
    lines[echo[0]:echo[0]] = [
        "meas tran ref_on_4 when v(ref)=half rise=4",
        "meas tran ref_on_9 when v(ref)=half rise=9",
        "let pfd_latency_ps = 0.5*((up_on_4 - ref_on_4) + (up_on_9 - ref_on_9))*1e12",
        "if ref_on_4 <= 0 | ref_on_9 <= 0 | pfd_latency_ps <= 0",
        "  echo pfd: no reference-to-UP delay",
        "  quit 1",
        "end",
        "echo pfd_latency_ps = $&pfd_latency_ps"]
    return "\n".join(lines) + "\n"


def pfd_latency(folder):
    """Reference edge to UP at zero phase error, from the pfd deck, in seconds."""
    found = corner_deck("pfd", folder, wanted=("pfd_latency_ps",), edit=pfd_latency_run)
    return one(found, "pfd_latency_ps", "pfd") * 1e-12


def refbuf_latency(folder):
    """Longest release of div_rst_n after its reference edge, from the refbuf deck, in seconds."""
    found = corner_deck("refbuf", folder, wanted=("release_latency_ps",))
    return worst_of(found["release_latency_ps"]) * 1e-12
