#!/usr/bin/env python3
"""Model bench: loop bandwidth, phase margin, relock and temperature drift at one corner."""

import importlib.util
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import blocks, loop, measure, ngspice, oscfit  # noqa: E402

OSC_DECK = ROOT / "benches" / "osc.sp"
COIL = ROOT / "netlist" / "coil.spice"
JOBS = 1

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

WAKE_CYCLES = 20  # the logic's wake register at reset, 267 ns


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise RuntimeError(f"{name} is not set")
    return value


# oscillator runs

def write_osc_deck(folder, vctrl, codes, temp):
    lines = bench_module("osc").deck_lines()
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


def bench_module(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def oscillator_startup(run_dir):
    """Start-up to 90 % of the final swing after osc_en, from the oscillator bench's own start-up run."""
    bench = bench_module("osc")
    if not hasattr(bench, "run_startup"):
        return STARTUP_S, "allowance (the oscillator bench has no start-up run)"
    delay = bench.run_startup(run_dir / "startup")[0]
    return delay, "oscillator bench's start-up run"


# loop at one band

def trimmed_loop(tuning, target, vdd, filter_rc, pump_at, c2_at):
    """Loop after the gain trim: the logic counts at DAC codes 8 apart around the lock voltage."""
    lock_v = tuning.lock(target)
    half = TRIM_DAC_CODES / 2 * vdd / 64
    counts = round(abs(tuning(lock_v + half) - tuning(lock_v - half)) / COUNT_HZ)

    # the logic knows neither VDD nor the unit current, so it trims against design values
    kvco_seen = counts * COUNT_HZ / (TRIM_DAC_CODES * VDD_DESIGN / 64)
    code = loop.pump_code(kvco_seen, unit=UNIT_A)
    r1, c1, _ = filter_rc
    system = loop.Loop(icp=pump_at(code, lock_v), kvco=abs(tuning.slope(lock_v)), r1=r1, c1=c1,
                       c2=c2_at(code, lock_v), n=32, f_ref=F_REF, delay=LOOP_DELAY)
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
    print(f"corner: {corner}, {vdd} V, {temp:g} C")

    # block figures at this corner; a deck not written yet leaves its allowance
    filter_rc = blocks.filter_values(run_dir)
    r1, c1, c2_filter = filter_rc
    print(f"filter: R1 {r1 / 1e3:.3f} kohm, C1 {c1 * 1e12:.3f} pF, C2 {c2_filter * 1e12:.3f} pF, lpf deck")
    release, release_source = blocks.release_error(run_dir)
    c1_error, c1_source = blocks.precharge_error(run_dir)
    pump_wake, wake_source = blocks.pump_wake(run_dir)
    sources = {}

    def pump_at(code, volts):
        icp, sources["pump current"] = blocks.pump_current(run_dir, code, volts, vdd, r1)
        return icp

    def c2_seen(band, code, volts):
        gates = oscfit.run(run_dir / f"gates_{band}", setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST"),
                           band, [round(volts, 4)])[0]["c_var"]
        load = blocks.control_load(run_dir, volts, code)
        print(f"  C2 as vctrl sees it: filter {c2_filter * 1e12:.3f}, varactor gates {gates * 1e12:.3f}, "
              f"pump, DAC switch, comparator and wiring {load * 1e12:.3f} pF")
        return c2_filter + gates + load

    startup, startup_source = oscillator_startup(run_dir)

    # the oscillator and the pump start together on wake, and the loop closes after the logic's
    # wake wait at the earliest, so the slowest of the three sets the wake time
    wake = max(pump_wake, startup, WAKE_CYCLES / (F_REF / 2))
    print(f"relock inputs: release error {release * 1e12:.0f} ps ({release_source}), C1 error {c1_error * 1e3:.2f} mV "
          f"({c1_source}), pump wake {pump_wake * 1e9:.0f} ns ({wake_source}), oscillator start-up "
          f"{startup * 1e9:.0f} ns ({startup_source})")

    # bandwidth and margin per band
    bandwidths, margins, relocks, systems, pumps = [], [], [], [], []
    for target in TARGETS:
        code = band_code(park[temp], target)
        system, lock_v, pump = trimmed_loop(tunings[temp][code], target, vdd, filter_rc, pump_at,
                                            lambda pump, volts, band=code: c2_seen(band, pump, volts))
        systems.append(system)
        pumps.append(pump)
        bandwidths.append(loop.bandwidth(system))
        margins.append(loop.phase_margin(system))
        relocks.append(wake + loop.relock(system, release=release, c1_error=c1_error, c2_error=vdd / 128))
        print(f"band {target / 1e9:.2f} GHz: code {code}, lock {lock_v:.3f} V, Kvco {system.kvco / 1e6:.1f} MHz/V, "
              f"pump code {pump}, Icp {system.icp * 1e6:.0f} uA, crossover {loop.crossover(system) / 1e6:.2f} MHz")
    print(f"pump current: {sources['pump current']}")
    print(f"loop delay: {LOOP_DELAY * 1e9:g} ns (allowance, not simulated here)")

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

    # jitter from device noise, the device runs once and a pump run per code; an estimate
    device_noise = bench_module("jitter").DeviceNoise(run_dir / "jitter", vdd)
    for target, system, pump in zip(TARGETS, systems, pumps):
        figures = device_noise.estimate(system, name=f"jitter_{target / 1e9:.2f}", code=pump)
        shares = ", ".join(f"{name[7:-4]} {value:.1f} %" for name, value in figures.items()
                           if name.startswith("jitter_") and name.endswith("_pct"))
        print(f"jitter at {target / 1e9:.2f} GHz, estimate from device noise: {figures['jitter_ps']:.3f} ps rms "
              f"({shares}), oscillator {figures['osc_pn_1mhz_dbc']:.1f} dBc/Hz at 1 MHz")
        print(f"jitter_ps = {figures['jitter_ps']:.4f}")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
