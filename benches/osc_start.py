#!/usr/bin/env python3
"""Oscillator start-up bench: osc_en to 90 % of the final swing, and the varactor channels' settling."""

import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import ngspice, oscstart  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import osc  # noqa: E402

# The fast corner's passives are low. Its start-up with the passives high (smaller tail mirror
# current from res_high_po, more tank capacitance) is also run, because signoff's at= cannot
# move a corner's resistors and capacitors. The swap names the kit's own corner files.
PASSIVES_HIGH = {
    "parameters_res_low.spice": "parameters_res_high.spice",
    "parameters_cap_low.spice": "parameters_cap_high.spice",
    "res_low__cap_low.spice": "res_high__cap_high.spice",
    "res_low__cap_low__lin.spice": "res_high__cap_high__lin.spice",
}

# The swing and the channel nodes still creep long after start-up (about 0.1 % and 2 mV from
# 100 to 200 ns), so the stop sets the final swing. At 160 ns every run of the rows gives the
# same startup_ns as the osc bench's 200 ns, which the model bench still falls back to.
STOP = 160e-9


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise RuntimeError(f"{name} is not set")
    return value


def passives_high_header(folder):
    """A copy of the corner header with its low resistor and capacitor corners swapped for high."""
    text = Path(setting("SIGNOFF_HEADER")).read_text()
    for low, high in PASSIVES_HIGH.items():
        if text.count(low) != 1:
            raise RuntimeError(f"the corner header does not include {low} exactly once")
        text = text.replace(low, high)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header_passives_high.spice"
    header.write_text(text)
    return header


def start(folder, header=None):
    deck = osc.write_startup_deck(folder, STOP)
    if header is not None:
        lines = deck.read_text().splitlines()
        own = f".include {setting('SIGNOFF_HEADER')}"
        if lines.count(own) != 1:
            raise RuntimeError(f"{deck} does not include the corner header exactly once")
        deck.write_text("\n".join(f".include {header}" if line == own else line for line in lines) + "\n")
    ngspice.run(deck, folder, folder / "startup.log")
    data = ngspice.read_wrdata(folder / "startup.txt", ["time", "vd", "vch"])
    t = data["time"]
    delay, final = oscstart.startup_time(t, data["vd"], osc.T_ON, osc.SWING_WINDOW)
    settle = oscstart.settle_time(t, data["vch"], osc.T_ON, osc.BIAS_WINDOW, osc.BIAS_TOLERANCE_V)
    return delay, final, settle


def main():
    run_dir = Path(setting("SIGNOFF_DIR")).resolve()
    corner = setting("SIGNOFF_CORNER")
    print(f"corner: {corner}, {setting('SIGNOFF_VDD')} V, {setting('SIGNOFF_TEMP')} C; "
          f"code {osc.START_CODE}, vctrl {osc.START_VCTRL} V, bias from vrbias")

    delay, final, settle = start(run_dir / "startup")
    print(f"final swing {final:.3f} V")
    print(f"startup_ns = {delay * 1e9:.6g}")
    print(f"channel_settle_ns = {settle * 1e9:.6g}")

    if setting("SIGNOFF_PROCESS") == "ff":
        folder = run_dir / "startup_passives_high"
        delay, final, settle = start(folder, passives_high_header(folder))
        print(f"passives high: final swing {final:.3f} V, channel settled {settle * 1e9:.1f} ns")
        print(f"startup_passives_high_ns = {delay * 1e9:.6g}")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        print(f"oscillator start-up bench failed: {error}", file=sys.stderr)
        sys.exit(1)
