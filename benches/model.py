#!/usr/bin/env python3
"""Model bench: loop bandwidth, phase margin, relock and temperature drift at one corner."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq, least_squares

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import loop, measure, ngspice  # noqa: E402

OSC_DECK = ROOT / "benches" / "osc.sp"
COIL = ROOT / "netlist" / "coil.spice"
JOBS = 2

TARGETS = (4.70e9, 4.80e9, 4.90e9)
CODES = list(range(17))
PARK_V = 0.85
SWEEP_V = tuple(np.round(np.arange(0.45, 1.2501, 0.1), 2))
TEMPERATURES = (-40.0, 125.0)
LEAST_SWING_V = 0.2

# calibration counts, as the logic makes them
F_REF = 150e6
COUNT_HZ = F_REF / 1024
TRIM_DAC_CODES = 8

# Icp * R1 follows VDD through the V/R bias; the pump unit is 14 uA against R1 = 12 kohm at 1.8 V
UNIT_A = 14e-6
R1_DESIGN = 12e3
VDD_DESIGN = 1.8

# allowances, not simulated here
LOOP_DELAY = 4.3e-9
STARTUP_S = 0.1e-6
RELEASE_S = 0.25e-9
C1_ERROR_V = 3e-3

LPF_DECK = """odilc filter impedance at vctrl
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
vhold hold 0 0
xlpf vdd 0 vctrl hold lpf
vbias bias 0 {park}
rbias bias vctrl 1e12
iin 0 vctrl dc 0 ac 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
ac dec 10 10k 1g
let zr = real(v(vctrl))
let zi = imag(v(vctrl))
wrdata z.txt zr zi
quit
.endc
.end
"""


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise RuntimeError(f"{name} is not set")
    return value


# oscillator runs

def write_osc_deck(folder, vctrl, codes, temp):
    lines = OSC_DECK.read_text().splitlines()
    loop_line = [k for k, line in enumerate(lines) if line.strip().startswith("foreach c ")]
    if len(loop_line) != 1:
        raise RuntimeError(f"{OSC_DECK} must hold exactly one code loop")
    lines[loop_line[0]] = "foreach c " + " ".join(str(c) for c in codes)

    # a later .temp overrides the header's own
    head = [lines[0],
            f".include {setting('SIGNOFF_HEADER')}",
            f".include {setting('SIGNOFF_NETLIST')}",
            f".include {COIL}",
            f".param vctrl_v={vctrl:.4f}",
            f".temp {temp:g}"]
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "osc.sp"
    deck.write_text("\n".join(head + lines[1:]) + "\n")
    return deck


def tank_frequency(path):
    data = ngspice.read_wrdata(path, ["time", "vp", "vn"])
    vd = data["vp"] - data["vn"]
    swing = 0.5 * np.ptp(vd)
    if swing < LEAST_SWING_V:
        raise ValueError(f"{path}: no oscillation, swing {swing:.3f} V")
    return measure.frequency(data["time"], vd, 0.0)


def run_osc(folder, vctrl, codes, temp):
    deck = write_osc_deck(folder, vctrl, codes, temp)
    ngspice.run(deck, folder, folder / "osc.log")
    return {c: tank_frequency(folder / f"code_{c}.txt") for c in codes}


def scan(run_dir, temps, codes_at):
    """f[temp][code] at the park voltage, and f[temp][code][volts] over the window."""
    park_jobs, sweep_jobs = [], []
    with ThreadPoolExecutor(JOBS) as pool:
        for temp in temps:
            for part in range(JOBS):
                codes = CODES[part::JOBS]
                folder = run_dir / f"park_t{temp:g}_{part}"
                park_jobs.append((temp, pool.submit(run_osc, folder, PARK_V, codes, temp)))
        park = {temp: {} for temp in temps}
        for temp, job in park_jobs:
            park[temp].update(job.result())

        wanted = codes_at(park)
        for temp in temps:
            for volts in SWEEP_V:
                folder = run_dir / f"sweep_t{temp:g}_v{int(round(volts * 100)):03d}"
                sweep_jobs.append((temp, volts, pool.submit(run_osc, folder, volts, sorted(wanted[temp]), temp)))
        sweep = {temp: {c: {} for c in wanted[temp]} for temp in temps}
        for temp, volts, job in sweep_jobs:
            for code, freq in job.result().items():
                sweep[temp][code][volts] = freq
    return park, sweep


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

    def __call__(self, volts):
        return float(self.curve(volts))

    def slope(self, volts):
        return float(self.curve.derivative()(volts))

    def lock(self, target):
        """Control voltage for the target; outside the window it extends the end slope."""
        low, high = self.volts[0], self.volts[-1]
        if min(self.freqs) <= target <= max(self.freqs):
            return brentq(lambda v: self(v) - target, low, high, xtol=1e-6)
        end = low if abs(target - self.freqs[0]) < abs(target - self.freqs[-1]) else high
        return end + (target - self(end)) / self.slope(end)


# filter

def filter_values(run_dir, vdd):
    folder = run_dir / "lpf"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "lpf.sp"
    deck.write_text(LPF_DECK.format(header=setting("SIGNOFF_HEADER"), netlist=setting("SIGNOFF_NETLIST"), park=PARK_V))
    ngspice.run(deck, folder, folder / "lpf.log")
    data = ngspice.read_wrdata(folder / "z.txt", ["frequency", "zr", "zi"])
    freq = data["frequency"]
    measured = data["zr"] + 1j * data["zi"]

    def residual(log_values):
        r1, c1, c2 = np.exp(log_values)
        fitted = loop.impedance(loop.Loop(r1=r1, c1=c1, c2=c2), freq)
        error = (fitted - measured) / np.abs(measured)
        return np.concatenate([error.real, error.imag])

    fit = least_squares(residual, np.log([R1_DESIGN, 30e-12, 1.5e-12]), x_scale=1.0)
    worst = np.max(np.abs(residual(fit.x)))
    if not fit.success or worst > 0.05:
        raise ValueError(f"filter impedance does not fit R1 + C1 || C2 (worst error {worst:.3f})")
    return tuple(float(value) for value in np.exp(fit.x))


# loop at one band

def trimmed_loop(tuning, target, vdd, r1, c1, c2):
    """Loop after the gain trim: the logic counts at DAC codes 8 apart around the lock voltage."""
    lock_v = tuning.lock(target)
    half = TRIM_DAC_CODES / 2 * vdd / 64
    counts = round(abs(tuning(lock_v + half) - tuning(lock_v - half)) / COUNT_HZ)

    # the logic knows neither VDD nor the unit current, so it trims against design values
    kvco_seen = counts * COUNT_HZ / (TRIM_DAC_CODES * VDD_DESIGN / 64)
    code = loop.pump_code(kvco_seen, unit=UNIT_A)
    icp = (8 + code) * UNIT_A * (vdd / VDD_DESIGN) * (R1_DESIGN / r1)
    kvco = abs(tuning.slope(lock_v))
    system = loop.Loop(icp=icp, kvco=kvco, r1=r1, c1=c1, c2=c2, n=32, f_ref=F_REF, delay=LOOP_DELAY)
    return system, lock_v, code


def main():
    run_dir = Path(setting("SIGNOFF_DIR")).resolve()
    corner = setting("SIGNOFF_CORNER")
    vdd = float(setting("SIGNOFF_VDD"))
    temp = float(setting("SIGNOFF_TEMP"))
    temps = sorted({temp, *TEMPERATURES})

    # every band code the loop or the drift case will use, at every temperature
    def codes_at(park):
        chosen = {t: {band_code(park[t], target) for target in TARGETS} for t in temps}
        for start, end in (TEMPERATURES, TEMPERATURES[::-1]):
            chosen[end] = chosen[end] | chosen[start]
        return chosen

    park, sweep = scan(run_dir, temps, codes_at)
    tunings = {t: {c: Tuning(points) for c, points in sweep[t].items()} for t in temps}
    r1, c1, c2 = filter_values(run_dir, vdd)

    print(f"corner: {corner}, {vdd} V, {temp:g} C")
    print(f"filter: R1 {r1 / 1e3:.2f} kohm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF from the lpf AC run")
    print(f"assumed, not simulated here: loop delay {LOOP_DELAY * 1e9:g} ns, start-up {STARTUP_S * 1e6:g} us, "
          f"pump current from Icp*R1 = (8 + code) * {UNIT_A * 1e6:g} uA * {R1_DESIGN / 1e3:g} kohm * VDD/{VDD_DESIGN}")

    # bandwidth and margin per band
    bandwidths, margins, relocks = [], [], []
    for target in TARGETS:
        code = band_code(park[temp], target)
        system, lock_v, pump = trimmed_loop(tunings[temp][code], target, vdd, r1, c1, c2)
        bandwidths.append(loop.bandwidth(system))
        margins.append(loop.phase_margin(system))
        relocks.append(STARTUP_S + loop.relock(system, release=RELEASE_S, c1_error=C1_ERROR_V,
                                               c2_error=vdd / 128))
        print(f"band {target / 1e9:.2f} GHz: code {code}, lock {lock_v:.3f} V, Kvco {system.kvco / 1e6:.1f} MHz/V, "
              f"pump code {pump}, Icp {system.icp * 1e6:.0f} uA, crossover {loop.crossover(system) / 1e6:.2f} MHz")

    # calibrated at one temperature end, moved to the other with codes held
    drift = []
    for start, end in ((TEMPERATURES[0], TEMPERATURES[1]), (TEMPERATURES[1], TEMPERATURES[0])):
        for target in TARGETS:
            code = band_code(park[start], target)
            moved = tunings[end][code].lock(target)
            drift.append(moved)
            print(f"drift {start:g} to {end:g} C at {target / 1e9:.2f} GHz: code {code}, "
                  f"lock {tunings[start][code].lock(target):.3f} V then {moved:.3f} V")

    for value in bandwidths:
        print(f"bw_mhz = {value / 1e6:.4f}")
    for value in margins:
        print(f"pm_deg = {value:.3f}")
    print(f"relock_us = {max(relocks) * 1e6:.4f}")
    print(f"drift_margin_mv = {loop.drift_margin(drift) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
