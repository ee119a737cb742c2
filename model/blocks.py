"""Figures of the block decks, run at the corner from the loop and model benches."""

import os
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


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise RuntimeError(f"{name} is not set")
    return value


_runs = {}


def corner_deck(name, folder, params=None, wanted=()):
    """Run benches/NAME.sp with the corner's header and cells; None when the deck is not there.

    A deck is run once for each set of parameters in one bench run.
    """
    deck = BENCHES / f"{name}.sp"
    if not deck.is_file():
        return None
    key = (name, str(folder), tuple(sorted((params or {}).items())))
    if key not in _runs:
        label = name + "".join(f"_{k}{v:g}" for k, v in sorted((params or {}).items()))
        _runs[key] = ngspice.run_block_deck(deck, Path(folder) / label, setting("SIGNOFF_HEADER"),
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
    found = corner_deck("cp", folder, {"code": code, "vout": vout}, ("icp_ua",))
    if found is not None:
        return one(found, "icp_ua", "cp") * 1e-6, "cp deck"
    nominal = (8 + code) * UNIT_A * (vdd / VDD_DESIGN) * (R1_DESIGN / r1)
    return nominal, "allowance (no cp deck): (8 + code) x 14 uA x VDD/1.8 V x 12 kohm/R1"


def pump_wake(folder):
    found = corner_deck("cp", folder, wanted=("wake_ns",))
    if found is None:
        return PUMP_WAKE_S, "allowance (no cp deck)"
    return worst_of(found["wake_ns"]) * 1e-9, "cp deck"


def release_error(folder):
    """Worst release error of the divider, either side of the reference edge."""
    found = corner_deck("release", folder, wanted=("release_early_ps", "release_late_ps"))
    if found is None:
        return RELEASE_S, "allowance (no release deck)"
    values = [abs(value) for name in ("release_early_ps", "release_late_ps") for value in found[name]]
    return worst_of(values) * 1e-12, "release deck"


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
