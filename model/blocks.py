"""Figures of the block decks, run at the corner from the loop and model benches."""

import os
import re
from pathlib import Path

import numpy as np

from model import ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

# design values that stand in for a block figure whose deck is not written yet
UNIT_A = 14e-6
R1_DESIGN = 12e3
VDD_DESIGN = 1.8
RELEASE_S = 0.25e-9
C1_ERROR_V = 3e-3
PUMP_WAKE_S = 0.1e-6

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


def corner_deck(name, folder, params=None, wanted=(), edit=None):
    """Run benches/NAME.sp with the corner's header and cells; None when the deck is not there.

    A deck is run once for each set of parameters in one bench run. edit, when given, turns the
    deck's text into the one that is run, which is kept in the run's folder as source/NAME.sp.
    """
    deck = BENCHES / f"{name}.sp"
    if not deck.is_file():
        return None
    key = (name, str(folder), tuple(sorted((params or {}).items())), edit)
    if key not in _runs:
        label = name + "".join(f"_{k}{v:g}" for k, v in sorted((params or {}).items()))
        run_folder = Path(folder) / label
        if edit is not None:
            source = run_folder / "source" / deck.name
            source.parent.mkdir(parents=True, exist_ok=True)
            source.write_text(edit(deck.read_text()))
            deck = source
        _runs[key] = ngspice.run_block_deck(deck, run_folder, setting("SIGNOFF_HEADER"),
                                            setting("SIGNOFF_NETLIST"), params)
    found = _runs[key]
    missing = [figure for figure in wanted if figure.lower() not in found]
    if missing:
        raise ValueError(f"benches/{name}.sp printed no {', '.join(missing)}")
    return found


def prints(name, figure):
    """Whether benches/NAME.sp echoes a figure of this name or prefix."""
    deck = BENCHES / f"{name}.sp"
    return deck.is_file() and f"echo {figure}" in deck.read_text().replace('echo "', "echo ")


def one(found, name, deck):
    values = found.get(name.lower(), [])
    if len(values) != 1:
        raise ValueError(f"{deck} printed {len(values)} values of {name}, not one")
    return values[0]


def filter_values(folder):
    """R1, C1 and C2 of the filter as vctrl sees them, from the lpf deck."""
    found = corner_deck("lpf", folder, wanted=("r1_kohm", "c1_pf", "c2_pf"))
    if found is None:
        raise RuntimeError("benches/lpf.sp is missing")
    return one(found, "r1_kohm", "lpf") * 1e3, one(found, "c1_pf", "lpf") * 1e-12, one(found, "c2_pf", "lpf") * 1e-12


def control_load(folder, vctrl, pump_code):
    """Capacitance on vctrl of the pump output, the parked DAC switch, the comparator and wiring."""
    found = corner_deck("vctrl_load", folder, {"vctrl_v": vctrl, "pump_code": pump_code}, ("c_load_pf",))
    if found is None:
        raise RuntimeError("benches/vctrl_load.sp is missing")
    return one(found, "c_load_pf", "vctrl_load") * 1e-12


def pump_current(folder, code, vout, vdd, r1):
    """Pump current at the code and output voltage, and where it came from."""
    found = corner_deck("cp", folder, {"code": code, "vout": vout}, ("icp_ua",), edit=pump_operating_points)
    if found is not None:
        return one(found, "icp_ua", "cp") * 1e-6, "cp deck"
    nominal = (8 + code) * UNIT_A * (vdd / VDD_DESIGN) * (R1_DESIGN / r1)
    return nominal, "allowance (no cp deck): (8 + code) x 14 uA x VDD/1.8 V x 12 kohm/R1"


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
    found = corner_deck("cp", folder, wanted=("wake_ns",), edit=pump_wake_runs)
    if found is None:
        return PUMP_WAKE_S, "allowance (no cp deck)"
    return worst_of(found["wake_ns"]) * 1e-9, "cp deck"


def release_error(folder):
    """Worst release error of the divider, either side of the reference edge."""
    found = corner_deck("release", folder, wanted=("release_early_ps", "release_late_ps"), edit=release_sweep)
    if found is None:
        return RELEASE_S, "allowance (no release deck)"
    values = [abs(value) for name in ("release_early_ps", "release_late_ps") for value in found[name]]
    return worst_of(values) * 1e-12, "release deck"


def release_sweep(text, stop=RELEASE_STOP_S, step=RELEASE_STEP_S):
    """The release deck cut to its phase sweep, each phase's run ending at stop with steps up to step.

    The toggle check after the sweep gives no release figure, so it goes, and the runs end once
    the edges that the release figures compare are past.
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


def window_thresholds(folder, codes):
    """The window comparator at each DAC code: the DAC's output and where above and below trip from it.

    Returns {code: {"ref_v", "above_mv", "below_mv"}}. The wincmp deck runs with its three
    levels moved to the codes given (at most three), and without its decision and disable
    transients, which give none of these figures.
    """
    codes = tuple(codes)
    vdd = float(setting("SIGNOFF_VDD"))
    found = corner_deck("wincmp", folder, wanted=("above_mv", "below_mv", "dac_ref_v"),
                        edit=WindowLevels(codes, vdd))
    if found is None:
        raise RuntimeError("benches/wincmp.sp is missing")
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


def precharge_error(folder):
    """Worst C1 error on wake after the precharge, from the decks that print one, in volts."""
    values, sources = [], []
    for deck, prefix in (("precharge", "c1_error_mv"), ("wincmp", "precharge_err"), ("dac", "precharge_err")):
        if not prints(deck, prefix):
            continue
        found = corner_deck(deck, folder)
        named = [abs(value) for name, entries in found.items() if name.startswith(prefix) for value in entries]
        if not named:
            raise ValueError(f"benches/{deck}.sp printed no {prefix}")
        values += named
        sources.append(f"{deck} deck")
    if not values:
        return C1_ERROR_V, "allowance (no deck prints the C1 error)"
    return worst_of(values) * 1e-3, " and ".join(sources)


def worst_of(values):
    array = np.asarray(values, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise ValueError("no finite figure to take the worst of")
    return float(np.max(array))
