"""Whole-loop transistor runs of odilc (bench "loop")."""

import os
import resource
from concurrent.futures import ThreadPoolExecutor
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import loop, measure, ngspice  # noqa: E402

F_REF = 150e6
T_REF = 1 / F_REF
N_DIV = 32
STEP_PS = 30.0
T_STEP = 4e-12
EDGE = 100e-12

# preset band as the band search leaves it at the typical corner; the pump code follows the measured gain
BAND_CODE = 8
VCTRL_PRESET = 0.85
TANK_CM = 0.5

# sequence: oscillator starts, divider reset request drops, refbuf releases on a reference edge
T_FIRST_EDGE = 2e-9
T_RESET_DROP = 11e-9
T_PRE = 36e-9
VCTRL_STEP = 0.1
T_RUN = 1.0e-6

CELLS = ("vco", "bank", "cmldiv", "cml2cmos", "tspc16", "tspc8", "refbuf", "pfd", "cp", "lpf", "vrbias", "dac", "wincmp")
# C2 as vctrl sees it at tt: the filter's 1.53 pF, wincmp's input 0.42 pF, the parked DAC's
# switch and the wiring estimate, from their block benches
C2_LOADED = 2.0e-12

SUPPLIES = ["vosc", "vdiv", "vbuf", "vdig", "vcp", "vbias", "vdac"]
PROBES = ["v(xdut.ref)", "v(xdut.fb)", "v(xdut.tp)", "v(xdut.tn)", "v(xdut.vctrl)",
          "v(xdut.pfd_en)", "v(xdut.div_rst_n)"] + [f"i({name})" for name in SUPPLIES]


def reference_pwl(t_stop, shift, t_shift_from):
    """Inverted reference for the kit inverter: ref_in rises where this falls."""
    points = [(0.0, 1.0)]
    k = 0
    while True:
        rise = T_FIRST_EDGE + k * T_REF
        if rise > t_shift_from:
            rise += shift
        fall = rise + T_REF / 2
        if rise > t_stop:
            break
        points += [(rise, 1.0), (rise + EDGE, 0.0), (fall, 0.0), (fall + EDGE, 1.0)]
        k += 1
    return " ".join(f"{t:.6e} {{vdd*{level:g}}}" for t, level in points)


def write_deck(folder, name, t_stop, vctrl, pump_on, shift, t_shift_from, pump_code=0):
    header = os.environ["SIGNOFF_HEADER"]
    cells = os.environ["SIGNOFF_NETLIST"]
    stimulus = folder / f"{name}_stimulus.spice"
    stimulus.write_text(
        f".param band_code={BAND_CODE} pump_code={pump_code} vctrl_preset={vctrl:.6f}"
        f" pump_on={pump_on} tank_cm={TANK_CM}\n"
        f"vref_src ref_src 0 PWL({reference_pwl(t_stop, shift, t_shift_from)})\n"
        f"vrst_src rst_src 0 PWL(0 {{vdd}} {T_RESET_DROP:.6e} {{vdd}} {T_RESET_DROP + EDGE:.6e} 0)\n")

    deck = folder / f"{name}.spice"
    deck.write_text(
        f"* odilc whole loop, {name} run\n"
        f".include {header}\n"
        f".include {cells}\n"
        f".include {ROOT}/netlist/coil.spice\n"
        f".include {ROOT}/netlist/odilc_top.spice\n"
        f".include {ROOT}/benches/loop.sp\n"
        f".include {stimulus}\n"
        ".option klu method=trap\n"
        ".control\n"
        "set num_threads=1\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        f"save {' '.join(PROBES)}\n"
        f"tran {T_STEP:.3e} {t_stop:.6e} 0 {T_STEP:.3e}\n"
        f"wrdata {name}.dat {' '.join(PROBES)}\n"
        "quit\n"
        ".endc\n"
        ".end\n")
    return deck


def simulate(folder, name, **settings):
    deck = write_deck(folder, name, **settings)
    ngspice.run(deck, cwd=folder, log=folder / f"{name}.log")
    return ngspice.read_wrdata(folder / f"{name}.dat", ["time"] + PROBES)


def edges(wave, probe, vdd):
    return measure.crossings(wave["time"], wave[probe], vdd / 2, "rise")


def release_times(wave, vdd):
    released = edges(wave, "v(xdut.div_rst_n)", vdd)
    enabled = edges(wave, "v(xdut.pfd_en)", vdd)
    if released.size == 0 or enabled.size == 0:
        raise RuntimeError("the divider was never released or the detector never enabled")
    return released[0], enabled[0]


def loop_errors(wave, vdd, t_enable):
    ref = edges(wave, "v(xdut.ref)", vdd)
    fb = edges(wave, "v(xdut.fb)", vdd)
    fb = fb[fb > t_enable]
    if fb.size < 2:
        raise RuntimeError("fewer than two feedback edges after the detector was enabled")
    return fb, measure.phase_error(ref, fb)


def tank_frequency(wave, t_start):
    differential = wave["v(xdut.tp)"] - wave["v(xdut.tn)"]
    return measure.frequency(wave["time"], differential, 0.0, t_start=t_start)


def step_agreement(errors, kvco, pump_code):
    """Largest gap between the transistor and model responses, in percent of the initial error.

    Both are taken about the run's own settled error, since the model has no static offset.
    """
    response = errors - np.mean(errors[-10:])
    model_loop = loop.Loop(icp=loop.pump_current(pump_code), kvco=abs(kvco), c2=C2_LOADED)
    predicted = loop.phase_step(model_loop, step=-response[0], cycles=response.size)
    return 100 * np.max(np.abs(response - predicted)) / abs(response[0]), predicted


def report(run, vdd, kvco, pump_code, folder):
    """Figures of the closed-loop run: settling, frequency, power and the model comparison."""
    t_release, t_enable = release_times(run, vdd)
    fb, errors = loop_errors(run, vdd, t_enable)

    # the detector must stay quiet from the divider's release up to the first feedback edge;
    # vctrl carries tank ripple through the varactors, so 1 ns averages are compared, not samples
    def vctrl_before(t_end, width=1e-9):
        keep = (run["time"] >= t_end - width) & (run["time"] <= t_end)
        if np.count_nonzero(keep) < 10:
            raise RuntimeError("too few points to average vctrl")
        time, value = run["time"][keep], run["v(xdut.vctrl)"][keep]
        return np.trapezoid(value, time) / (time[-1] - time[0])

    wake_step = abs(vctrl_before(fb[0] - 0.2e-9) - vctrl_before(t_release))
    last = fb >= fb[-1] - 10 * T_REF + T_REF / 2
    if np.count_nonzero(last) < 10:
        raise RuntimeError("fewer than ten feedback edges in the last ten reference cycles")
    t_window = fb[last][0] - T_REF

    window = run["time"] >= t_window
    powers = {name: -vdd * np.mean(run[f"i({name})"][window]) * 1e3 for name in SUPPLIES}

    print(f"loop: first comparison error {errors[0] * 1e12:.2f} ps")
    print(f"loop: vctrl at the end {run['v(xdut.vctrl)'][-1]:.4f} V")
    print(f"wake_step_mv = {wake_step * 1e3:.3f}")
    print(f"residual_ps = {np.ptp(errors[last]) * 1e12:.4f}")
    print(f"static_error_ps = {np.mean(errors[last]) * 1e12:.3f}")
    print(f"f_vco_ghz = {tank_frequency(run, t_start=t_window) / 1e9:.6f}")
    for name, milliwatts in powers.items():
        print(f"power_{name[1:]}_mw = {milliwatts:.4f}")
    print(f"power_mw = {sum(powers.values()):.4f}")
    agreement, predicted = step_agreement(errors, kvco, pump_code)
    print(f"step_err_pct = {agreement:.2f}")

    np.savetxt(folder / "phase_error.txt", np.column_stack([fb, errors, predicted + np.mean(errors[-10:])]),
               header="feedback_edge_s phase_error_s model_s")


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "")
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    if corner != "tt":
        print(f"loop: the whole transistor deck runs at tt only; at {corner} the settling run and"
              " the ten-cycle run are not built yet, so no figure is measured here")
        return 1

    ngspice.require_cells(os.environ["SIGNOFF_NETLIST"], CELLS)

    # free-running frequency at two control voltages and the release timing, pump off
    def prerun(vctrl, name):
        wave = simulate(folder, name, t_stop=T_PRE, vctrl=vctrl, pump_on=0, shift=0.0, t_shift_from=T_PRE)
        t_release, t_enable = release_times(wave, vdd)
        return tank_frequency(wave, t_start=t_release), loop_errors(wave, vdd, t_enable)[1][0], t_enable

    points = [VCTRL_PRESET, VCTRL_PRESET + VCTRL_STEP]
    with ThreadPoolExecutor(max_workers=2) as pool:
        pre = list(pool.map(prerun, points, ("pre0", "pre1")))
    (f0, error0, t_enable), (f1, error1, _) = pre
    kvco = (f1 - f0) / VCTRL_STEP
    if abs(kvco) < 1e6:
        raise RuntimeError(f"the oscillator barely tunes: {kvco / 1e6:.2f} MHz/V")
    vctrl = VCTRL_PRESET + (N_DIV * F_REF - f0) / kvco
    print(f"pre-run: {f0 / 1e9:.5f} GHz at {VCTRL_PRESET:.3f} V, gain {kvco / 1e6:.1f} MHz/V")

    # far from both points the first error is measured again rather than extrapolated
    if abs(vctrl - VCTRL_PRESET - VCTRL_STEP / 2) > VCTRL_STEP:
        f2, error_at_preset, _ = prerun(vctrl, "pre2")
        vctrl += (N_DIV * F_REF - f2) / kvco
        print(f"pre-run: {f2 / 1e9:.5f} GHz at the first preset")
    else:
        error_at_preset = error0 + (vctrl - VCTRL_PRESET) / VCTRL_STEP * (error1 - error0)
    if not 0.3 < vctrl < 1.4:
        raise RuntimeError(f"band {BAND_CODE} needs vctrl = {vctrl:.3f} V for {N_DIV * F_REF / 1e9} GHz")

    print(f"release_error_ps = {error_at_preset * 1e12:.1f}")

    # reference stepped after the detector is enabled, so the first comparison is 30 ps late
    # an early shift of over a third of a period would cross the edges before it, so take the next edge
    shift = error_at_preset - STEP_PS * 1e-12
    if shift < -T_REF / 3:
        shift += T_REF
    pump_code = loop.pump_code(abs(kvco))
    run = simulate(folder, "run", t_stop=T_RUN, vctrl=vctrl, pump_on=1,
                   shift=shift, t_shift_from=t_enable, pump_code=pump_code)

    print(f"loop: band {BAND_CODE}, pump code {pump_code}, preset vctrl {vctrl:.4f} V")
    report(run, vdd, kvco, pump_code, folder)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
