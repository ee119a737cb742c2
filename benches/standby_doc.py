"""Write doc/standby.md from the standby bench's runs at tt, slow and fast."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import ngspice  # noqa: E402

CORNERS = ("tt", "slow", "fast")
# model bench, extracted bank, run 28 of the README
MODEL_RELOCK_US = {"tt": 1.62, "slow": 1.947, "fast": 1.22}
COMMAND = "make standby"

INTRO = """# Standby and wake on transistors

This page holds the figures of the standby bench (benches/standby.py, configuration
benches/standby.toml), which runs the control logic's RTL in Icarus inside ngspice (d_cosim)
around the transistor blocks. It is written by `make standby` and is not part of CI.

The precharge search lasts about 124 us of logic time, far beyond what the whole core can
simulate at a 5 ps step, so the run is split in two.

1. The search runs the RTL with the transistor dac, wincmp and lpf, with the filter's
   capacitors holding vctrl at the corner's lock voltage. The pump and the oscillator are not in
   this deck: the loop is locked during the search, so vctrl stands still. The comparator's input
   pair kicks vctrl by a few mV as the DAC's filtered output swings, which the locked loop would
   pull back, so while the logic enables the pump a 12 kOhm switch (R1's impedance level) ties
   vctrl to the lock voltage in the loop's place, as the precharge bench does. The logic runs on a
   75 MHz clock inside the digital simulation, not on the transistor refbuf, because with the
   refbuf clocking it the deck needed about 14 000 time points and 150 to 250 s of CPU a
   microsecond on this machine, about 6 to 9 hours for the search. The logic starts in LOCKED,
   the standby pin rises, and the run ends in SLEEP with the precharge code and vctrl parked on
   the DAC.
2. Sleep and wake run the whole transistor core with the RTL. A wrapper (tb/odilc_standby_cosim.sv)
   forces the state to SLEEP and the band, pump and precharge codes through reset, then releases
   them, so the RTL itself is unchanged. The band and the lock voltage come from the loop bench's
   calibration runs at the corner, the pump code from its gain, and vctrl and C1 start where the
   search parked them. The run sleeps for one dither period (where the standby power is read),
   then the pin drops and the logic wakes the oscillator, waits its wake cycles (the WAKE register,
   12 at reset), releases the DAC and the divider and closes the loop, at a 5 ps maximum step.

Relock is defined as in the model's relock row: the time from the wake request to the first
feedback edge after which every phase error stays within 1 degree of 2.4 GHz (1.157 ps) of the
final phase, here the mean of the run's last ten comparisons. The standby power is the mean of
every core supply over one dither period while asleep, without the logic's own power; the
standby_power bench gives the whole figure, with the logic's gate netlist.
"""


def figures_of(folder, corner):
    logs = sorted((folder / "spec" / "standby" / corner).glob("command.log"))
    if not logs:
        return None, ["no run"]
    text = logs[0].read_text(errors="replace")
    found = {name: values[-1] for name, values in ngspice.figures(text).items()}
    failures = [line.strip() for line in text.splitlines() if "standby bench failed" in line or "Traceback" in line]
    if "cpu_s" not in found and not failures:
        failures = ["no CPU time printed: the run was still going when this page was written, or was stopped"]
    return found, failures


def cell(found, name, form):
    return form.format(found[name]) if found and name in found else "not reached"


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "standby"
    # the tree the runs started from, which make standby writes beside the run folder
    stamp = folder.parent / f"{folder.name}.tree"
    if stamp.is_file():
        tree = stamp.read_text().strip()
    else:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True).stdout.strip() or "unknown"
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True).stdout.strip()
        tree = f"commit {commit}" + (" with uncommitted changes" if dirty else "") + " (when this page was written)"

    rows, notes = [], []
    for corner in CORNERS:
        found, failures = figures_of(folder, corner)
        relock = cell(found, "relock_us", "{:.3f}")
        rows.append(f"| {corner} | {cell(found, 'band_code', '{:.0f}')} | {cell(found, 'pump_code', '{:.0f}')} "
                    f"| {cell(found, 'precharge_lsb', '{:.4f}')} | {cell(found, 'vctrl_before_v', '{:.4f}')} "
                    f"| {cell(found, 'vctrl_parked_v', '{:.4f}')} | {cell(found, 'standby_power_uw', '{:.1f}')} "
                    f"| {relock} | {MODEL_RELOCK_US[corner]:.3g} | {cell(found, 'first_error_1_ps', '{:+.1f}')} "
                    f"| {cell(found, 'wake_step_mv', '{:.3f}')} | {cell(found, 'cpu_s', '{:.0f}')} |")
        for failure in failures:
            notes.append(f"- {corner}: {failure}")

    table = ["| corner | band | pump | precharge (LSB) | vctrl locked (V) | vctrl parked (V) | standby power (uW) "
             "| relock (us) | model relock (us) | first error (ps) | vctrl move at release (mV) | CPU (s) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"] + rows
    text = (INTRO + "\n## Results\n\n"
            f"The runs were made by `{COMMAND}` on the tree of {tree}, one `signoff sim` of\n"
            "benches/standby.toml at tt, slow and fast side by side. The model's relock is the model\n"
            "bench's at the same corner (run 28 of the README). A cell reads \"not reached\" where the run\n"
            "failed or had not printed that figure.\n\n" + "\n".join(table) + "\n")
    if notes:
        text += "\nFailures:\n\n" + "\n".join(notes) + "\n"
    (ROOT / "doc" / "standby.md").write_text(text)
    print((ROOT / "doc" / "standby.md").read_text())


if __name__ == "__main__":
    main()
