"""Closed-loop runs of odilc (bench "loop"): whole transistor deck, its static-error probe and the settling run."""

import importlib.util
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import blocks, lockrun, loop, measure, ngspice, oscfit  # noqa: E402


def logic_power_bench():
    """benches/logic_power.py: the control logic's gate netlist on transistors, in lock."""
    spec = importlib.util.spec_from_file_location("logic_power_bench", ROOT / "benches" / "logic_power.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module

F_REF = 150e6
T_REF = 1 / F_REF
N_DIV = 32
F_LOCK = N_DIV * F_REF
STEP_PS = 30.0
# the tank reads 0.19 % slow at this step, the same in every run of the deck (design note ci-cpu)
T_STEP = 5e-12
# the behavioural divider's edge and the detector's pulses need this to hold their timing to 0.1 ps
SETTLE_MAX_STEP = 20e-12
EDGE = 100e-12
TANK_CM = 0.5
DEFAULT_BAND = 8
BAND_STEP_HZ = 47e6

# sequence: oscillator starts, divider reset request drops, refbuf releases on a reference edge
T_FIRST_EDGE = 2e-9
T_RESET_DROP = 11e-9
T_TUNE = 16e-9
T_PRE = 31e-9
T_SETTLE = 1.0e-6
VCTRL_AVERAGE = 1e-9

# The long runs of the whole deck hold the divider eight reference cycles longer, so that the
# tank, vctrl and C1 have settled with the pump on before the first comparison. The same eight
# cycles are added to the run's end, and the hold runs find the preset that puts the settled
# tank on 4.8 GHz.
HOLD_CYCLES = 8
T_HOLD_DROP = T_RESET_DROP + HOLD_CYCLES * T_REF
T_RUN = 0.7e-6 + HOLD_CYCLES * T_REF
HOLD_RUNS = 3
HOLD_TOLERANCE = 20e3
# A preset off the last hold run moves the tank's phase at the first comparison by its time
# times the relative frequency step. Beyond this the divider's release may land on another
# tank edge, so one more hold run is made.
RELEASE_DRIFT = 4e-12
SETTLED_WINDOW = 20e-9
SETTLED_C1_V = 0.2e-3

# whole-deck pre-runs: at the oscillator-alone lock voltage, then start runs towards lock
# until one is within the tolerance, each step at most LARGEST_STEP_V
LARGEST_STEP_V = 0.25
MIN_SECANT_V = 0.01
EXTRA_POINTS = 1
FREQUENCY_TOLERANCE = 0.5e6
WINDOW_V = (0.3, 1.4)

# static error probe: the errors that the reference placement gives the first comparisons,
# dense about zero and reaching far enough for a pump that settles tens of ps late
PROBE_PS = (-20.0, 20.0, -10.0, 10.0, 0.0, 40.0, -40.0, 60.0, 80.0)
TEN_CYCLES = 10
# the probe's comparisons within this of its static error must each move vctrl the correcting way
SMALL_ERROR_PS = 30.0

# the settling deck's frequency step from phase lock
FREQ_STEP_HZ = 1e6

# the detector's pulses start about 0.4 ns after the later edge and last about as long; the
# step of vctrl is read once the pump's transient is over
PUMP_SETTLED = 2e-9

# behavioural oscillator fit
FIT_OFFSETS_V = (-0.1, -0.05, 0.0, 0.05, 0.1)

CELLS = ("vco", "bank", "cmldiv", "cml2cmos", "tspc16", "tspc8", "refbuf", "pfd", "cp", "lpf", "vrbias", "dac",
         "wincmp")
SUPPLIES = ["vosc", "vdiv", "vbuf", "vdig", "vcp", "vbias", "vdac"]
WHOLE_PROBES = (["v(xdut.ref)", "v(xdut.fb)", "v(xdut.tp)", "v(xdut.tn)", "v(xdut.vctrl)", "v(xdut.xlpf.zero)",
                "v(xdut.up)", "v(i)", "v(xdut.pfd_en)", "v(xdut.div_rst_n)", "v(xdut.ci)", "v(xdut.cib)"]
                + [f"v(xdut.xfb.q{k})" for k in range(1, 5)] + [f"i({name})" for name in SUPPLIES])
SETTLE_PROBES = ["v(ref)", "v(fb)", "v(vctrl)", "v(xlpf.zero)", "v(up)", "v(pfd_en)", "v(div_rst_n)", "v(phase)"]


# stimulus

def reference_pwl(t_stop, shift, t_from, extra=()):
    """Inverted reference for the kit inverter: ref_in rises where this falls.

    Rising edges after t_from move by shift, the first of them further by extra[k].
    """
    points = [(0.0, 1.0)]
    k, moved = 0, 0
    while True:
        rise = T_FIRST_EDGE + k * T_REF
        fall = rise + T_REF / 2
        if rise > t_stop:
            break
        if rise > t_from:
            rise += shift + (extra[moved] * 1e-12 if moved < len(extra) else 0.0)
            fall += shift
            moved += 1
        points += [(rise, 1.0), (rise + EDGE, 0.0), (fall, 0.0), (fall + EDGE, 1.0)]
        k += 1
    return " ".join(f"{t:.9e} {{vdd*{level:g}}}" for t, level in points)


def stimulus(t_stop, shift, t_from, extra, params, t_drop=T_RESET_DROP):
    values = " ".join(f"{name}={value:.9g}" for name, value in params.items())
    return (f".param {values}\n"
            f"vref_src ref_src 0 PWL({reference_pwl(t_stop, shift, t_from, extra)})\n"
            f"vrst_src rst_src 0 PWL(0 {{vdd}} {t_drop:.6e} {{vdd}} {t_drop + EDGE:.6e} 0)\n")


def control(name, probes, t_stop, max_step):
    return (".control\n"
            "set num_threads=1\n"
            "set wr_singlescale\n"
            "set wr_vecnames\n"
            "option numdgt=12\n"
            f"save {' '.join(probes)}\n"
            f"tran {T_STEP:.3e} {t_stop:.6e} 0 {max_step:.3e}\n"
            f"wrdata {name}.dat {' '.join(probes)}\n"
            "rusage all\n"
            "quit\n"
            ".endc\n"
            ".end\n")


def analysis_seconds(log):
    match = re.search(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)
    return float(match.group(1)) if match else float("nan")


class Corner:
    def __init__(self):
        self.folder = Path(blocks.setting("SIGNOFF_DIR")).resolve()
        self.name = blocks.setting("SIGNOFF_CORNER")
        self.vdd = float(blocks.setting("SIGNOFF_VDD"))
        self.header = blocks.setting("SIGNOFF_HEADER")
        self.netlist = blocks.setting("SIGNOFF_NETLIST")
        self.band = DEFAULT_BAND
        self.pump_code = 0

    def execute(self, name, text, probes):
        deck = self.folder / f"{name}.spice"
        deck.write_text(text)
        log = ngspice.run(deck, cwd=self.folder, log=self.folder / f"{name}.log")
        print(f"{name}: ngspice analysis {analysis_seconds(log):.0f} s")
        return ngspice.read_wrdata(self.folder / f"{name}.dat", ["time"] + probes)

    # whole transistor deck

    def whole(self, name, t_stop, vctrl, pump_on, shift=0.0, t_from=None, extra=(), pump_code=0,
              t_drop=T_RESET_DROP, lift=0.0):
        t_from = t_stop if t_from is None else t_from
        params = {"band_code": self.band, "pump_code": pump_code, "vctrl_preset": vctrl, "vctrl_lift": lift,
                  "pump_on": pump_on, "tank_cm": TANK_CM}
        text = (f"* odilc whole loop, {name} run\n"
                f".include {self.header}\n"
                f".include {self.netlist}\n"
                f".include {ROOT}/netlist/coil.spice\n"
                f".include {ROOT}/netlist/odilc_top.spice\n"
                f".include {ROOT}/benches/loop.sp\n"
                + stimulus(t_stop, shift, t_from, extra, params, t_drop)
                + ".option klu method=trap\n"
                + control(name, WHOLE_PROBES, t_stop, T_STEP))
        return Wave(self.execute(name, text, WHOLE_PROBES), self.vdd, "xdut.")

    # behavioural oscillator and divider around the transistor loop blocks

    def settle(self, name, t_stop, fit, pump_on, shift=0.0, t_from=None, extra=(), pump_code=0, phi0=0.0,
               preset_offset=0.0):
        t_from = t_stop if t_from is None else t_from
        params = {"pump_code": pump_code, "pump_on": pump_on, "vctrl_preset": fit.v_lock + preset_offset,
                  "f_lock": F_LOCK, "v_lock": fit.v_lock, "k1": fit.coefficients[0],
                  "k2": fit.coefficients[1], "k3": fit.coefficients[2], "u_low": fit.u_low,
                  "u_high": fit.u_high, "c_var": fit.c_var, "phi0": phi0, "latency": fit.latency}
        text = (f"* odilc settling run, {name}\n"
                f".include {self.header}\n"
                f".include {self.netlist}\n"
                f".include {ROOT}/benches/settle.sp\n"
                + stimulus(t_stop, shift, t_from, extra, params)
                + ".option klu method=trap\n"
                + control(name, SETTLE_PROBES, t_stop, SETTLE_MAX_STEP))
        return Wave(self.execute(name, text, SETTLE_PROBES), self.vdd, "")

    # oscillator alone, for the behavioural fit

    def tuning(self, name, band, volts):
        points = oscfit.run(self.folder / name, self.header, self.netlist, band, volts)
        print(f"{name}: band {band}, " + ", ".join(f"{p['f'] / 1e9:.5f} GHz at {p['v']:.3f} V" for p in points))
        return points


class Wave:
    """Waveforms of one run and the edges that the figures need."""

    def __init__(self, data, vdd, prefix):
        self.data, self.vdd, self.prefix = data, vdd, prefix
        self.time = data["time"]

    def __getitem__(self, net):
        inner = f"v({self.prefix}{net})"
        return self.data[inner] if inner in self.data else self.data[f"v({net})"]

    def edges(self, net):
        return measure.crossings(self.time, self[net], self.vdd / 2, "rise")

    def release(self):
        released, enabled = self.edges("div_rst_n"), self.edges("pfd_en")
        if released.size == 0 or enabled.size == 0:
            raise RuntimeError("the divider was never released or the detector never enabled")
        return released[0], enabled[0]

    def errors(self):
        """Feedback edges after the detector is enabled and their errors."""
        _, t_enable = self.release()
        fb = self.edges("fb")
        fb = fb[fb > t_enable]
        if fb.size < 2:
            raise RuntimeError("fewer than two feedback edges after the detector was enabled")
        return fb, measure.phase_error(self.edges("ref"), fb)

    def tank(self):
        return self["tp"] - self["tn"]

    def tank_rises(self):
        return measure.crossings(self.time, self.tank(), 0.0, "rise")

    def frequency(self, t_start):
        return measure.frequency(self.time, self.tank(), 0.0, t_start=t_start)

    def frequency_between(self, t_start, t_end):
        rises = self.tank_rises()
        rises = rises[(rises >= t_start) & (rises <= t_end)]
        if rises.size < 3:
            raise RuntimeError(f"fewer than three tank cycles from {t_start * 1e9:.1f} to {t_end * 1e9:.1f} ns")
        return (rises.size - 1) / (rises[-1] - rises[0])

    def before_step(self):
        """Tank, vctrl and C1 over the window that ends just before the first comparison.

        The first comparison's pulses start after the later of its two edges, so the window
        ends 0.2 ns before the earlier one.
        """
        fb, errors = self.errors()
        t_end = min(fb[0], fb[0] - errors[0]) - 0.2e-9
        t_start = t_end - SETTLED_WINDOW
        middle = t_start + SETTLED_WINDOW / 2
        vctrl = lockrun.window_average(self.time, self["vctrl"], t_end, SETTLED_WINDOW)
        c1 = lockrun.window_average(self.time, self["xlpf.zero"], t_end, SETTLED_WINDOW)
        return {"t_end": t_end, "f": self.frequency_between(t_start, t_end),
                "drift": self.frequency_between(middle, t_end) - self.frequency_between(t_start, middle),
                "vctrl": vctrl, "c1": c1}

    def divider_latency(self):
        """Tank to the first feedback edge after the release, each edge paired with its cause."""
        tank_to_i, i_to_feedback = blocks.paired_divider_latency(
            self.time, self.tank(), self["ci"] - self["cib"], self["i"], self["div_rst_n"], self["fb"],
            [self[f"xfb.q{k}"] for k in range(1, 5)])
        return tank_to_i + i_to_feedback

    def vctrl(self, t_end, width=VCTRL_AVERAGE):
        return lockrun.window_average(self.time, self["vctrl"], t_end, width)

    def jumps(self, fb, errors, r1c2, width):
        return lockrun.control_steps(self.time, self["vctrl"], self["xlpf.zero"], fb, errors, r1c2, width,
                                     PUMP_SETTLED)


# pre-runs of the whole deck

class Start:
    """The whole deck from a preset, pump off: frequency, release error and divider latency."""

    def __init__(self, corner, name, vctrl):
        wave = corner.whole(name, T_PRE, vctrl, 0)
        self.vctrl = vctrl
        self.t_release, self.t_enable = wave.release()
        fb, errors = wave.errors()
        self.release_error = errors[0]
        self.first_edge = fb[0]
        self.f_free = wave.frequency(t_start=self.t_release)
        self.divider_latency = wave.divider_latency()
        print(f"{name}: {self.f_free / 1e9:.6f} GHz at {vctrl:.4f} V, "
              f"release error {self.release_error * 1e12:.1f} ps, divider latency {self.divider_latency * 1e12:.0f} ps")

    def shift_for(self, error):
        """Reference shift after the enable that makes the first comparison carry this error."""
        shift = self.release_error - error
        # an early shift of over a third of a period would cross the edges before it, so take the next edge
        if shift < -T_REF / 3:
            shift += T_REF
        elif shift > T_REF / 3:
            shift -= T_REF
        return shift


def whole_start(corner, centre, kvco_guess):
    """Lock voltage and gain of the whole deck from pump-off runs, and the start run at that voltage.

    A short run at the oscillator-alone lock voltage gives the whole deck's offset, and
    start runs then step towards lock. The release error cannot be moved from one preset to
    another (the tank's phase at the release depends on its start-up), so the long runs
    start from the last start run's own preset.
    """
    wave = corner.whole("tune0", T_TUNE, centre, 0)
    f_tune = wave.frequency(t_start=8e-9)
    print(f"tune0: {f_tune / 1e9:.6f} GHz at {centre:.4f} V")

    # The tune run is measured before the release and reads about 2 MHz apart from the start
    # runs at the same voltage, so only start runs enter the secant, and the oscillator fit's
    # slope stands in while the last two start runs lie closer than MIN_SECANT_V.
    slope = kvco_guess
    guess = centre + (F_LOCK - f_tune) / slope
    volts, freqs = [], []
    for k in range(EXTRA_POINTS + 2):
        if not WINDOW_V[0] <= guess <= WINDOW_V[1]:
            raise RuntimeError(f"band {corner.band} needs vctrl near {guess:.3f} V for {F_LOCK / 1e9} GHz")
        start = Start(corner, f"start{k}", guess)
        volts.append(guess)
        freqs.append(start.f_free)
        if len(volts) > 1 and abs(volts[-1] - volts[-2]) >= MIN_SECANT_V:
            secant = (freqs[-1] - freqs[-2]) / (volts[-1] - volts[-2])
            if np.sign(secant) == np.sign(kvco_guess):
                slope = secant
        if abs(start.f_free - F_LOCK) <= FREQUENCY_TOLERANCE:
            return start, slope
        guess = volts[-1] + float(np.clip((F_LOCK - start.f_free) / slope, -LARGEST_STEP_V, LARGEST_STEP_V))
    raise RuntimeError(f"no preset within {FREQUENCY_TOLERANCE / 1e6:g} MHz of {F_LOCK / 1e9} GHz "
                       f"after {EXTRA_POINTS + 2} start runs")


class Hold:
    """The long runs' start: the whole deck from a preset, pump on, divider held eight cycles longer.

    Up to the first comparison a hold run is the probe and the long run at the same preset,
    so its release error is theirs.
    """

    def __init__(self, corner, name, vctrl, lift):
        t_stop = T_PRE + HOLD_CYCLES * T_REF
        wave = corner.whole(name, t_stop, vctrl, 1, pump_code=corner.pump_code, t_drop=T_HOLD_DROP, lift=lift)
        self.vctrl, self.lift = vctrl, lift
        self.t_release, self.t_enable = wave.release()
        fb, errors = wave.errors()
        self.release_error = errors[0]
        self.first_edge = fb[0]
        self.settled = wave.before_step()
        self.f_free = self.settled["f"]
        self.divider_latency = wave.divider_latency()
        settled = self.settled
        print(f"{name}: {self.f_free / 1e9:.6f} GHz at {vctrl:.5f} V (vctrl {lift * 1e3:+.2f} mV) over the {SETTLED_WINDOW * 1e9:g} ns before "
              f"the first comparison (drift {settled['drift'] / 1e3:+.1f} kHz), vctrl {settled['vctrl'] * 1e3:.2f} mV, "
              f"C1 {settled['c1'] * 1e3:.2f} mV, release error {self.release_error * 1e12:.1f} ps, "
              f"divider latency {self.divider_latency * 1e12:.0f} ps")

    shift_for = Start.shift_for


def release_drift(hold, f_new):
    """Move of the first comparison's error when the tank runs at f_new instead of the hold's frequency.

    The release comes on a fixed reference edge while the tank's edges arrive earlier by its
    elapsed time times the relative frequency step. Hold pairs of run 25 at tt and slow moved
    by 2.4 and -7.9 ps against 2.8 and -9.0 ps from this, the early start-up running slower.
    """
    return -hold.first_edge * (f_new - hold.f_free) / F_LOCK


class Preset:
    """Preset after the last hold run: the secant's voltage, its release error moved by the tank's phase."""

    def __init__(self, holds, vctrl, slope):
        self.vctrl = vctrl
        near = holds[-1]
        self.lift = near.lift
        self.t_release, self.t_enable, self.first_edge = near.t_release, near.t_enable, near.first_edge
        self.divider_latency = near.divider_latency
        self.f_free = near.f_free + slope * (vctrl - near.vctrl)
        self.release_error = near.release_error + release_drift(near, self.f_free)
        print(f"preset: {vctrl:.5f} V, {self.f_free / 1e9:.6f} GHz and release error "
              f"{self.release_error * 1e12:.1f} ps from the last hold run")

    shift_for = Start.shift_for


def hold_search(corner, centre, fit_points, c1, c2):
    """Preset and lift for the long runs.

    The first hold run starts vctrl at C1 and measures the charge that the varactor gates
    take as the swing grows (C1 and vctrl below the preset before the first comparison).
    The later ones lift vctrl by that charge over C2, so that little of it comes off C1, and
    step the preset by the secant of the settled tank's frequency against vctrl's mean until
    the tank is within HOLD_TOLERANCE of 4.8 GHz. The secant's next preset is taken without a
    further run when it moves the first comparison by at most RELEASE_DRIFT, and when the runs
    are spent, with the release error moved by the tank's phase (release_drift).

    The whole deck runs off the oscillator alone by a near constant frequency (the divider's
    load), so the first run's offset places the lock on the oscillator's own tuning curve, and
    the pump code of the later runs comes from the curve's slope there. The gain returned is
    the secant from the first run to the last, tens of millivolts apart.
    """
    volts, freqs = [p["v"] for p in fit_points], [p["f"] for p in fit_points]
    corner.pump_code = loop.pump_code(abs(lockrun.lock_point(volts, freqs, F_LOCK, reach=0.05)[1]))
    first = Hold(corner, "hold0", centre, 0.0)
    settled = first.settled
    offset = first.f_free - F_LOCK
    predicted, kvco_guess = lockrun.lock_point(volts, freqs, F_LOCK - offset, reach=0.1)
    corner.pump_code = loop.pump_code(abs(kvco_guess))
    print(f"hold0: the whole deck runs {offset / 1e6:+.3f} MHz off the oscillator alone, which reaches "
          f"{(F_LOCK - offset) / 1e9:.6f} GHz at {predicted:.4f} V with {kvco_guess / 1e6:.1f} MHz/V, "
          f"so the later runs take pump code {corner.pump_code}")
    lift = (c1 * (centre - settled["c1"]) + c2 * (centre - settled["vctrl"])) / c2
    print(f"hold0: the tank's start takes {(c1 * (centre - settled['c1']) + c2 * (centre - settled['vctrl'])) * 1e15:.1f} "
          f"fC off C1 and C2, so vctrl starts {lift * 1e3:.2f} mV above C1")

    slope, points = kvco_guess, [(settled["vctrl"], first.f_free)]
    guess = round(settled["vctrl"] + float(np.clip((F_LOCK - first.f_free) / slope, -LARGEST_STEP_V,
                                                   LARGEST_STEP_V)), 6)
    holds = []
    for k in range(1, HOLD_RUNS):
        if not WINDOW_V[0] <= guess <= WINDOW_V[1]:
            raise RuntimeError(f"band {corner.band} needs vctrl near {guess:.3f} V for {F_LOCK / 1e9} GHz")
        hold = Hold(corner, f"hold{k}", guess, lift)
        holds.append(hold)
        points.append((hold.settled["vctrl"], hold.f_free))
        (v_a, f_a), (v_b, f_b) = points[-2:]
        if abs(v_b - v_a) > 1e-5 and np.sign((f_b - f_a) / (v_b - v_a)) == np.sign(kvco_guess):
            slope = (f_b - f_a) / (v_b - v_a)
        if abs(hold.f_free - F_LOCK) <= HOLD_TOLERANCE:
            return hold, gain(points, kvco_guess)
        guess = round(hold.vctrl + float(np.clip((F_LOCK - hold.f_free) / slope, -LARGEST_STEP_V, LARGEST_STEP_V)), 6)
        drift = release_drift(hold, hold.f_free + slope * (guess - hold.vctrl))
        if abs(drift) <= RELEASE_DRIFT:
            print(f"hold{k}: the preset moves the first comparison by {drift * 1e12:+.2f} ps, "
                  f"within {RELEASE_DRIFT * 1e12:g} ps, so no further hold run")
            break
    if not WINDOW_V[0] <= guess <= WINDOW_V[1]:
        raise RuntimeError(f"band {corner.band} needs vctrl near {guess:.3f} V for {F_LOCK / 1e9} GHz")
    return Preset(holds, guess, slope), gain(points, kvco_guess)


def gain(points, guess):
    """Secant from the first hold run to the last, or the guess while they lie close."""
    (v_a, f_a), (v_b, f_b) = points[0], points[-1]
    if abs(v_b - v_a) < MIN_SECANT_V or np.sign((f_b - f_a) / (v_b - v_a)) != np.sign(guess):
        return guess
    return (f_b - f_a) / (v_b - v_a)


def probe_static(wave, r1c2, f_lock):
    """Static error from the placed comparisons, with their errors and control-voltage jumps."""
    fb, errors = wave.errors()
    count = len(PROBE_PS)
    if fb.size < count:
        raise RuntimeError("the probe run ended before its last placed edge")
    jumps = wave.jumps(fb[:count], errors[:count], r1c2, 5 / f_lock)
    for error, jump in zip(errors[:count], jumps):
        print(f"probe: error {error * 1e12:+.2f} ps, vctrl step {jump * 1e3:+.3f} mV")
    static, _ = lockrun.static_error(errors[:count], jumps)
    return static, errors[:count], jumps


def pfd_latency(wave):
    return lockrun.stage_delay(wave.edges("ref"), wave.edges("up"))


def fit_points_slope(points):
    return lockrun.lock_point([p["v"] for p in points], [p["f"] for p in points], F_LOCK, reach=0.1)[1]


# the comparison model

def model_for(kvco, icp, filter_rc, c2_seen, latency, trim):
    r1, c1, _ = filter_rc
    return loop.Loop(icp=icp, kvco=abs(kvco), r1=r1, c1=c1, c2=c2_seen, n=N_DIV, f_ref=F_REF,
                     delay=loop.loop_delay(F_REF, latency), **trim.loop_fields())


def compare(label, model, edges, errors, start, offset, path, peak=False):
    """Model against one run from its start state: C1 and vctrl off lock in the model's volts
    (above lock is fast) and the first comparison's error less offset, the static error."""
    predicted = loop.response(model, start, errors.size)
    agree = lockrun.peak_agreement if peak else lockrun.step_agreement
    agreement = agree(errors, predicted, offset)
    np.savetxt(path, np.column_stack([edges, errors, predicted + offset]),
               header="feedback_edge_s phase_error_s model_s")
    print(f"{label}: model from C1 {start[0] * 1e3:+.3f} mV, vctrl {start[1] * 1e3:+.3f} mV off lock and "
          f"{start[2] * 1e12:.2f} ps, agreement {agreement:.2f} % of its {'largest' if peak else 'first'} error")
    return agreement


def settle_figures(label, errors, period, model):
    tau = loop.closed_loop_poles(model)[0][0]
    drift = lockrun.settle_drift(errors, period, tau)
    step = lockrun.achieved_step(errors)
    print(f"{label}: slowest closed-loop time constant {tau * 1e9:.1f} ns, achieved step {step * 1e12:.2f} ps")
    return drift, step


def step_miss_ps(step):
    """How far the achieved step lands from the 30 ps placed; a row of its own holds it."""
    return abs(step * 1e12 - STEP_PS)


# runs

def probe_run(corner, start, pump_code, r1c2, kvco):
    """Ten reference cycles of the whole deck from the lock voltage, its first nine comparisons placed.

    The placed errors give the deck's own static error and show whether each small error
    moves vctrl the correcting way; the feedback periods give the tank cycles each.
    """
    t_stop = max(start.first_edge + (TEN_CYCLES + 0.5) * T_REF, start.t_enable + (len(PROBE_PS) + 1) * T_REF)
    wave = corner.whole("probe", t_stop, start.vctrl, 1, shift=start.shift_for(0.0), t_from=start.t_enable,
                        extra=[-error for error in PROBE_PS], pump_code=pump_code, t_drop=T_HOLD_DROP,
                        lift=start.lift)
    static, errors, jumps = probe_static(wave, r1c2, start.f_free)
    print(f"probe: static error {static * 1e12:.2f} ps")
    sign = lockrun.probe_correction(kvco, errors, jumps, static, SMALL_ERROR_PS * 1e-12)
    fb, _ = wave.errors()
    if fb.size < TEN_CYCLES + 1:
        raise RuntimeError(f"the probe run gave {fb.size} feedback edges")
    counts = lockrun.cycle_counts(wave.tank_rises(), fb[:TEN_CYCLES + 1])
    return {"static": static, "sign": sign, "counts": counts, "pfd_latency": pfd_latency(wave)}


def whole_run(corner, start, pump_code, static):
    """The long run from a settled start, its first comparison placed 30 ps off the static error given.

    The whole deck's own probe runs beside it, so the step is placed off the settling run's
    static error, and the probe's own figure is compared with it afterwards.
    """
    placed = static + STEP_PS * 1e-12
    run = corner.whole("run", T_RUN, start.vctrl, 1, shift=start.shift_for(placed), t_from=start.t_enable,
                       pump_code=pump_code, t_drop=T_HOLD_DROP, lift=start.lift)
    return {"wave": run, "placed": placed}


def band_and_fit(corner):
    """Band nearest 4.8 GHz by the oscillator alone, and the behavioural fit about its lock voltage."""
    band = DEFAULT_BAND
    for _ in range(4):
        points = corner.tuning(f"band{band}", band, (0.65, 0.85, 1.05))
        freqs = [p["f"] for p in points]
        if min(freqs) <= F_LOCK <= max(freqs):
            break
        middle = points[1]["f"]
        band = int(np.clip(band + round((middle - F_LOCK) / BAND_STEP_HZ), 0, 16))
    else:
        raise RuntimeError("no band reaches 4.8 GHz within the window by the oscillator alone")
    volts = [p["v"] for p in points] + [p["v"] + oscfit.STEP_V for p in points]
    guess, _ = lockrun.lock_point(volts, freqs + [p["f_step"] for p in points], F_LOCK, reach=0.0)
    fine = corner.tuning("fit", band, [round(guess + offset, 4) for offset in FIT_OFFSETS_V])
    return band, fine


def settle_probe(corner, fit, pump_code, r1c2, t_enable):
    """Settling deck's pump-off start and static error probe.

    The refbuf and its stimulus are those of the whole deck, with the divider released at
    T_RESET_DROP, so the detector is enabled at t_enable.
    """
    phase = N_DIV * F_REF * (fit.latency - T_FIRST_EDGE) % N_DIV
    start = corner.settle("settle_start", t_enable + 1.5 * T_REF, fit, 0, phi0=phase)
    unplaced = start.errors()[1][0]

    # moving the divider's phase by x cycles moves its edges by -x / f_lock
    probe = corner.settle("settle_probe", t_enable + (len(PROBE_PS) + 1.5) * T_REF, fit, 1,
                          t_from=t_enable, extra=[-error for error in PROBE_PS], pump_code=pump_code,
                          phi0=(phase + F_LOCK * unplaced) % N_DIV)
    static, _, _ = probe_static(probe, r1c2, F_LOCK)
    print(f"settle: unplaced error {unplaced * 1e12:.2f} ps, static error {static * 1e12:.2f} ps")
    return {"phase": phase, "unplaced": unplaced, "static": static, "pfd_latency": pfd_latency(probe)}


def settle_run(corner, fit, pump_code, base, name, step_ps=0.0, freq_hz=0.0):
    """1 us of the settling deck from a phase step of step_ps off the static error, or from phase
    lock with the tank freq_hz off 4.8 GHz (vctrl and C1 moved by freq_hz over the fit's gain)."""
    placed = base["static"] + step_ps * 1e-12
    offset = freq_hz / fit.kvco
    run = corner.settle(name, T_SETTLE, fit, 1, pump_code=pump_code, preset_offset=offset,
                        phi0=(base["phase"] - F_LOCK * (placed - base["unplaced"])) % N_DIV)
    return {"wave": run, "static": base["static"], "placed": placed, "freq": freq_hz,
            "pfd_latency": base["pfd_latency"]}


def main():
    corner = Corner()
    ngspice.require_cells(corner.netlist, CELLS)

    # The whole deck at tt sets CI's wall time, so it runs ahead of the other benches where
    # the user may raise priority (root in CI); elsewhere it runs at the priority it was given.
    # At -5 it still shared its core under four jobs a core: the tune run took 146 s in CI
    # against 51 s alone (run 12 of the README and design note ci-cpu).
    if corner.name == "tt":
        try:
            os.setpriority(os.PRIO_PROCESS, 0, -20)
        except PermissionError:
            print("loop: priority not raised (not permitted)")
    print(f"corner: {corner.name}, {corner.vdd} V")

    # oscillator alone: band and behavioural fit
    band, fit_points = band_and_fit(corner)
    corner.band = band
    centre = lockrun.lock_point([p["v"] for p in fit_points], [p["f"] for p in fit_points], F_LOCK, reach=0.05)[0]
    print(f"band {band}: {F_LOCK / 1e9} GHz at {centre:.4f} V by the oscillator alone")

    # whole deck: the preset that holds the settled tank on 4.8 GHz with the pump on at the
    # code that the oscillator's own gain gives, which every run of the whole deck keeps
    if abs(fit_points_slope(fit_points)) < 1e6:
        raise RuntimeError(f"the oscillator barely tunes: {fit_points_slope(fit_points) / 1e6:.2f} MHz/V")
    r1, c1, c2_filter = blocks.filter_values(corner.folder)
    c2_guess = (c2_filter + oscfit.Fit(fit_points, F_LOCK, 0.0).c_var
                + blocks.control_load(corner.folder, centre, loop.pump_code(abs(fit_points_slope(fit_points)))))
    start, kvco = hold_search(corner, centre, fit_points, c1, c2_guess)
    v_lock, pump_code = start.vctrl, corner.pump_code
    print(f"whole deck: band {band}, preset {v_lock:.4f} V, gain {kvco / 1e6:.1f} MHz/V from the hold runs, "
          f"pump code {pump_code} (code {loop.pump_code(abs(kvco))} for that gain)")

    # figures of the blocks at the corner
    c_load = blocks.control_load(corner.folder, v_lock, pump_code)
    icp, icp_source = blocks.pump_current(corner.folder, pump_code, v_lock, corner.vdd, r1)
    alone = oscfit.Fit(fit_points, F_LOCK, start.divider_latency)
    fit = alone.moved(v_lock)
    c2_seen = c2_filter + fit.c_var + c_load
    print(f"filter: R1 {r1 / 1e3:.3f} kohm, C1 {c1 * 1e12:.3f} pF, C2 {c2_filter * 1e12:.3f} pF (lpf deck)")
    print(f"vctrl load: varactor gates {fit.c_var * 1e12:.3f} pF, pump, DAC switch, comparator and wiring "
          f"{c_load * 1e12:.3f} pF, C2 as vctrl sees it {c2_seen * 1e12:.3f} pF")
    print(f"pump: {icp * 1e6:.1f} uA at code {pump_code} and {v_lock:.3f} V, {icp_source}")
    # the pump's trim loop at the pump code and preset (cp_trim deck), beside the runs below
    trim_side = ThreadPoolExecutor(1)
    trim_future = trim_side.submit(blocks.pump_trim, corner.folder, pump_code, v_lock)
    print(f"behavioural oscillator: gain {fit.kvco / 1e6:.1f} MHz/V, cubic misfit {fit.misfit / 1e3:.1f} kHz, "
          f"divider latency {fit.latency * 1e12:.0f} ps, lock {alone.v_lock:.4f} V alone, moved to the "
          f"whole deck's {fit.v_lock:.4f} V")
    r1c2 = r1 * c2_seen

    # the runs side by side, one ngspice thread each; a run that fails leaves the others' figures
    figures, agreements, failures = [], [], []
    results = {}

    def collect(name, job):
        try:
            results[name] = job()
        except (RuntimeError, ValueError, OSError) as error:
            failures.append(f"{name} run: {error}")

    # The settling deck releases its divider HOLD_CYCLES earlier than the long runs of the whole deck.
    settle_enable = start.t_enable - HOLD_CYCLES * T_REF
    collect("settle_probe", lambda: settle_probe(corner, fit, pump_code, r1c2, settle_enable))
    stimuli = {"settle": {"step_ps": STEP_PS}, "settle_minus": {"step_ps": -STEP_PS},
               "settle_freq": {"freq_hz": FREQ_STEP_HZ}}
    jobs = {}
    if "settle_probe" in results:
        base = results["settle_probe"]
        jobs.update({name: (lambda name=name, args=args: settle_run(corner, fit, pump_code, base, name, **args))
                     for name, args in stimuli.items()})
        if corner.name == "tt":
            jobs["whole"] = lambda: whole_run(corner, start, pump_code, base["static"])
    jobs["probe"] = lambda: probe_run(corner, start, pump_code, r1c2, kvco)
    if corner.name == "tt":
        # the control logic is not in the whole deck: its gate netlist runs in lock beside it
        jobs["logic"] = lambda: logic_power_bench().logic_power(corner.folder / "logic", corner.header, corner.vdd)
    with ThreadPoolExecutor(len(jobs)) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        for name, future in futures.items():
            collect(name, future.result)

    collect("trim", trim_future.result)
    trim_side.shutdown()
    trim = results.get("trim")
    if trim is not None:
        print(trim.describe())

    # probe run: counts, correction and the deck's own static error
    if "probe" in results:
        probe = results["probe"]
        figures += [("div_count", int(count)) for count in probe["counts"]]
        figures += [("correction_sign", probe["sign"]), ("probe_static_ps", probe["static"] * 1e12)]

    # settling runs: a step of +30 ps and of -30 ps off the static error, and 1 MHz from phase lock
    settle_icp, _ = blocks.pump_current(corner.folder, pump_code, fit.v_lock, corner.vdd, r1)
    settle_model = model_for(fit.kvco, settle_icp, (r1, c1, c2_filter), c2_filter + fit.c_var + c_load,
                             fit.latency + results["settle_probe"]["pfd_latency"],
                             trim) if "settle_probe" in results and trim is not None else None
    for name in stimuli:
        if name not in results or settle_model is None:
            continue
        settle = results[name]
        fb, errors = settle["wave"].errors()
        if name == "settle":
            drift, step = settle_figures("settle", errors, T_REF, settle_model)
            figures += [("settle_residual_ps", lockrun.residual(errors) * 1e12), ("settle_drift_ps", drift * 1e12),
                        ("settle_step_ps", step * 1e12), ("settle_step_miss_ps", step_miss_ps(step)),
                        ("settle_vctrl_end_v", settle["wave"].vctrl(settle["wave"].time[-1]))]
        # The model starts from the run's state at its first comparison, as for the whole deck:
        # C1 and vctrl as preset (the detector is held until then) and the error as measured,
        # since the tank of the frequency step runs off 4.8 GHz from the start and its first
        # comparison lands a few ps from where it was placed (settle_step_placed holds the placing).
        volts = settle["freq"] / settle_model.kvco
        agreement = compare(name, settle_model, fb, errors, [volts, volts, errors[0] - settle["static"]],
                            settle["static"], corner.folder / f"{name}_phase_error.txt", peak=settle["freq"] != 0)
        figures.append((f"{name}_agreement_pct", agreement))
        agreements.append(agreement)

    # whole deck at tt
    if "whole" in results and trim is not None:
        whole = results["whole"]
        run = whole["wave"]
        fb, errors = run.errors()
        t_release, _ = run.release()
        wake_step = abs(run.vctrl(fb[0] - 0.2e-9) - run.vctrl(t_release))
        last = fb >= fb[-1] - TEN_CYCLES * T_REF + T_REF / 2
        t_window = fb[last][0] - T_REF
        window = run.time >= t_window
        powers = {name: -corner.vdd * np.mean(run.data[f"i({name})"][window]) * 1e3 for name in SUPPLIES}
        pfd_delay = results["probe"]["pfd_latency"] if "probe" in results else pfd_latency(run)
        whole_model = model_for(kvco, icp, (r1, c1, c2_filter), c2_seen, start.divider_latency + pfd_delay, trim)
        drift, step = settle_figures("whole", errors, T_REF, whole_model)

        # start state against the run's own lock: vctrl's mean over the last ten cycles
        before = run.before_step()
        v_end = lockrun.window_average(run.time, run["vctrl"], run.time[-1], run.time[-1] - t_window)
        sign = float(np.sign(kvco))
        static = results["probe"]["static"] if "probe" in results else whole["placed"] - STEP_PS * 1e-12
        print(f"whole: before the first comparison C1 less vctrl {(before['c1'] - before['vctrl']) * 1e3:+.3f} mV, "
              f"tank {(before['f'] - F_LOCK) / 1e3:+.1f} kHz off 4.8 GHz, drift {before['drift'] / 1e3:+.1f} kHz; "
              f"lock {v_end * 1e3:.2f} mV at the end")
        print(f"whole: first comparison {errors[0] * 1e12:.2f} ps, placed {whole['placed'] * 1e12:.2f} ps off the "
              f"settling run's static error, the whole deck's probe reads {static * 1e12:.2f} ps, "
              f"final mean {np.mean(errors[-TEN_CYCLES:]) * 1e12:.2f} ps")
        figures += [("start_c1_mv", abs(before["c1"] - before["vctrl"]) * 1e3),
                    ("start_tank_khz", abs(before["f"] - F_LOCK) / 1e3),
                    ("start_drift_khz", abs(before["drift"]) / 1e3),
                    ("wake_step_mv", wake_step * 1e3), ("residual_ps", lockrun.residual(errors) * 1e12),
                    ("static_error_ps", np.mean(errors[-TEN_CYCLES:]) * 1e12), ("step_ps", step * 1e12),
                    ("step_miss_ps", step_miss_ps(step)),
                    ("settle_drift_ps", drift * 1e12), ("vctrl_end_v", run.vctrl(run.time[-1])),
                    ("f_vco_ghz", run.frequency(t_start=t_window) / 1e9)]
        # The control logic is not in the whole deck: its power comes from the flow's gate
        # netlist simulated in lock at this corner (benches/logic_power.py), and joins the sum.
        if "logic" in results:
            logic = results["logic"]
            print(f"logic: {logic['logic_power_mw']:.4f} mW from the synthesized netlist in lock "
                  f"({logic['logic_active_cells']} moving cells, {logic['logic_quiet_flops']} quiet flip-flops)")
            powers["vlogic"] = logic["logic_power_mw"]
            figures += [(f"power_{name[1:]}_mw", value) for name, value in powers.items()]
            figures.append(("power_mw", sum(powers.values())))
        state = [sign * (before["c1"] - v_end), sign * (before["vctrl"] - v_end), errors[0] - static]
        agreement = compare("whole", whole_model, fb, errors, state, static, corner.folder / "phase_error.txt")
        figures.append(("whole_agreement_pct", agreement))
        agreements.append(agreement)

    if agreements:
        figures.append(("step_err_pct", lockrun.worst(agreements)))
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    failures = [failure for failure in failures if failure]
    for failure in failures:
        print(f"loop bench failed: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"loop: ngspice cpu {cpu.ru_utime + cpu.ru_stime:.1f} s before the failure")
        sys.exit(1)
