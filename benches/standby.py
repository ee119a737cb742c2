"""Standby and wake with the control logic in the loop (bench "standby", outside CI).

The run is split in two because the precharge search lasts about 123 us. The search runs the
RTL with dac, wincmp and lpf alone, with vctrl held at the lock voltage by the filter's
capacitors and a stand-in for the locked loop (pump and oscillator are not in that deck), on a
logic clock of its own: with the
transistor refbuf as its clock the deck takes about 14 000 time points a microsecond, hours for
the search. Sleep and wake then run the whole core with the refbuf clocking the logic, started
in SLEEP with the codes of the search and of the loop bench's calibration.
"""

import importlib.util
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import loop, lockrun, measure, ngspice, oscfit, wake  # noqa: E402


def bench_module(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


loop_bench = bench_module("loop")

T_REF = loop_bench.T_REF
T_LOGIC = 2 * T_REF
DITHER = 16 * T_LOGIC
EDGE = 100e-12
LOGIC_DELAY = 100e-12
T_RESET = 10e-9

# state numbers of odilc_ctrl
SLEEP, WAKE, ACQUIRE = 12, 13, 7

# search: standby asserted once the deck has settled, SLEEP 9230 logic cycles (123.1 us) later
T_STANDBY = 3e-6
SEARCH_SPAN = 126.5e-6
PARKED = 2.5e-6
SEARCH_STEP = 2e-9
SEARCH_MAX_STEP = 5e-9
LOCK_AVERAGE = 0.25e-6

# sleep and wake: power over one whole dither period, then the pin drops
T_POWER = 60e-9
# The logic holds bias_en high in every state but IDLE, so the bias has been up for as long as
# standby lasted. Its own bridge starts at 0 at the operating point, and ib_vco then takes
# about 1 us to come up through its 400 kHz filter, so the tank was still dead at the divider's
# release. A source holds the core's bias_en instead, and the run checks that the logic never
# enters IDLE and that the tank runs before the release.
HELD_OUTPUTS = ("bias_en",)
IDLE = 0
TANK_RUNNING_V = 0.3
TANK_CHECK = 20e-9
T_WAKE = T_POWER + DITHER + 10e-9
# the logic enables the oscillator three logic cycles after the pin at the latest
T_KICK = T_WAKE + 4 * T_LOGIC
# run on past the model's relock at the corner by about a quarter
AWAKE = {"tt": 2.1e-6, "slow": 2.5e-6, "fast": 1.65e-6}
AWAKE_OTHER = 2.5e-6
FIRST_ERRORS = 3

LOGIC_INPUTS = ["clk_log", "div8", "above", "below", "standby_pin"]
STATIC_OUTPUTS = [f"band{k}" for k in range(15, -1, -1)] + [f"pump{k}" for k in range(3, -1, -1)]
DRIVEN_OUTPUTS = ([f"dac{k}" for k in range(5, -1, -1)]
                  + ["park", "hold", "pump_en", "osc_en", "bias_en", "cmp_en", "div_rst_req"])
STATE_BITS = [f"st{k}" for k in range(3, -1, -1)]

SEARCH_SUPPLIES = ["vcp", "vdac"]
SEARCH_PROBES = (["v(vctrl)", "v(dac_out)", "v(xlpf.zero)", "v(xlpf.bottom)", "v(above)", "v(below)"]
                 + [f"v({bit})" for bit in STATE_BITS] + [f"i({name})" for name in SEARCH_SUPPLIES])
WAKE_PROBES = (["v(xdut.ref)", "v(xdut.fb)", "v(xdut.tp)", "v(xdut.tn)", "v(xdut.vctrl)", "v(xdut.xlpf.zero)",
                "v(xdut.pfd_en)", "v(xdut.div_rst_n)", "v(osc_en)", "v(park)"]
               + [f"i({name})" for name in loop_bench.SUPPLIES])


def logic_section(vdd, image, rst_pin="rst_pin", held=()):
    """Bridges, the d_cosim instance of the wrapper and kit buffers on every output that switches.

    The band and pump words hold still from reset to the end of the run, so their bridges drive
    the core directly, as the loop bench's sources do. An output in held drives only its buffer,
    into {name}_logic, and a source holds the core's pin at vdd from the operating point on.
    """
    # One threshold, with no band between: a sample inside a band reads unknown, and Verilog
    # takes 0 to x and x to 1 as two rising edges, which doubled the logic clock at a 5 ps step.
    lines = [
        "* control logic: odilc_ctrl in Icarus through d_cosim",
        f".model ctrl d_cosim simulation=\"ivlng\" sim_args=[\"{image}\"] delay={LOGIC_DELAY:g}",
        f".model to_logic adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1e-12 fall_delay=1e-12",
        f".model from_logic dac_bridge out_low=0 out_high={vdd:g} out_undef=0 "
        f"t_rise={EDGE:g} t_fall={EDGE:g}",
        "ain [" + " ".join(LOGIC_INPUTS + [rst_pin]) + "] [" + " ".join(f"d_{name}" for name in LOGIC_INPUTS + ["rst"])
        + "] to_logic",
        "actrl [d_clk_log d_rst d_div8 d_above d_below d_standby_pin] ["
        + " ".join(f"d_{name}" for name in STATIC_OUTPUTS + DRIVEN_OUTPUTS + STATE_BITS) + "] ctrl",
        "aout [" + " ".join(f"d_{name}" for name in STATIC_OUTPUTS + DRIVEN_OUTPUTS + STATE_BITS) + "] ["
        + " ".join(STATIC_OUTPUTS + [f"{name}_l" for name in DRIVEN_OUTPUTS] + STATE_BITS) + "] from_logic",
    ]
    lines += [f"xb_{name} {name}_l 0 0 vdd_stim vdd_stim {name + '_logic' if name in held else name} "
              "sky130_fd_sc_hd__buf_2" for name in DRIVEN_OUTPUTS]
    lines += [f"v{name}_held {name} 0 {vdd:g}" for name in held]
    return "\n".join(lines) + "\n"


def compile_logic(folder, name, asleep, band, pump, precharge, own_clock):
    image = Path(folder) / f"{name}.vvp"
    top = "odilc_standby_cosim"
    sources = [ROOT / "tb" / f"{top}.sv"] + sorted((ROOT / "rtl").glob("*.sv"))
    command = ["iverilog", "-g2012", "-o", str(image), "-s", top,
               f"-P{top}.START_ASLEEP={int(asleep)}", f"-P{top}.BAND={band}", f"-P{top}.PUMP={pump}",
               f"-P{top}.PRECHARGE={precharge}", f"-P{top}.OWN_CLOCK={int(own_clock)}"] + [str(path) for path in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    errors = [line for line in (result.stdout + result.stderr).splitlines() if "sorry:" not in line]
    if result.returncode != 0 or not image.is_file():
        raise RuntimeError("iverilog failed: " + "; ".join(errors[:3]))
    return image.name


def pin(name, level_from, t_change, t_stop):
    """A logic pin of the testbench: level_from until t_change, then the other level."""
    first = "{vdd}" if level_from else "0"
    second = "0" if level_from else "{vdd}"
    return f"v{name} {name} 0 PWL(0 {first} {t_change:.6e} {first} {t_change + EDGE:.6e} {second} {t_stop:.6e} {second})\n"


REVERSAL = re.compile(r"time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI")


def run_deck(corner, name, text, probes, max_step):
    """Run a deck; the Icarus shim's complaints of time reversal are counted, not fatal.

    When ngspice rejects a time step, the logic has already run to its end and cannot go back,
    so the shim reports the reversal and goes on. A reversal longer than the deck's largest
    step would mean more than a step's slip of the logic, and fails the run.
    """
    deck = corner.folder / f"{name}.spice"
    deck.write_text(text)
    log_path = corner.folder / f"{name}.log"
    try:
        log = ngspice.run(deck, cwd=corner.folder, log=log_path)
    except RuntimeError as error:
        log = log_path.read_text(errors="replace")
        bad = [line for line in log.splitlines()
               if ngspice.FATAL.search(line) and not line.lstrip().lower().startswith(("warning", "note"))]
        if "(exit 0)" not in str(error) or not all(REVERSAL.search(line) for line in bad):
            raise
    slips = [float(start) - float(end) for start, end in REVERSAL.findall(log)]
    largest = max(slips, default=0.0)
    print(f"{name}: ngspice analysis {loop_bench.analysis_seconds(log):.0f} s, {len(slips)} reversals of the "
          f"logic's time, largest {largest * 1e12:.1f} ps")
    if largest > max_step:
        raise RuntimeError(f"{name}: the logic's time went back {largest * 1e12:.1f} ps, over the largest step")
    return log, ngspice.read_wrdata(corner.folder / f"{name}.dat", ["time"] + probes)


# segment 1: the precharge search

def search(corner, band, pump_code, v_lock, c_gates):
    image = compile_logic(corner.folder, "search", False, band, pump_code, 512, True)
    t_stop = T_STANDBY + SEARCH_SPAN
    params = {"vctrl_lock": v_lock, "c_load": c_gates}
    text = ("* odilc precharge search with the control logic\n"
            f".include {corner.header}\n"
            f".include {corner.netlist}\n"
            f".include {ROOT}/benches/standby_search.sp\n"
            ".param " + " ".join(f"{key}={value:.9g}" for key, value in params.items()) + "\n"
            + pin("standby_pin", False, T_STANDBY, t_stop) + pin("rst_pin", False, T_RESET, t_stop)
            + logic_section(corner.vdd, image)
            + ".option klu method=gear\n"
            + ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
            f"save {' '.join(SEARCH_PROBES)}\n"
            f"tran {SEARCH_STEP:.3e} {t_stop:.6e} 0 {SEARCH_MAX_STEP:.3e}\n"
            f"wrdata search.dat {' '.join(SEARCH_PROBES)}\nrusage all\nquit\n.endc\n.end\n")
    log, data = run_deck(corner, "search", text, SEARCH_PROBES, SEARCH_MAX_STEP)
    changes = wake.state_changes(log)
    asleep = wake.entered(changes, SLEEP)
    if asleep is None:
        raise RuntimeError("the search never reached SLEEP: states " + ", ".join(f"{s}" for s, _, _ in changes))
    t_sleep, precharge = asleep
    if t_sleep + PARKED > t_stop:
        raise RuntimeError(f"SLEEP at {t_sleep * 1e6:.1f} us leaves too little of the run to park")

    time = data["time"]
    before = wake.window_mean(time, data["v(vctrl)"], T_STANDBY - LOCK_AVERAGE, LOCK_AVERAGE)
    parked_from = t_stop - 4 * DITHER
    parked = wake.window_mean(time, data["v(vctrl)"], parked_from, 4 * DITHER)
    c1 = wake.window_mean(time, data["v(xlpf.zero)"] - data["v(xlpf.bottom)"], parked_from, 4 * DITHER)
    sleep_power = {name: -corner.vdd * wake.window_mean(time, data[f"i({name})"], parked_from, 4 * DITHER)
                   for name in SEARCH_SUPPLIES}
    print(f"search: standby at {T_STANDBY * 1e6:g} us, SLEEP at {t_sleep * 1e6:.2f} us, precharge {precharge} "
          f"sixteenths ({precharge / 16:.4f} LSB), vctrl {before:.5f} V locked, {parked:.5f} V parked, "
          f"C1 {c1:.5f} V; asleep "
          + ", ".join(f"{name[1:]} {value * 1e6:.1f} uW" for name, value in sleep_power.items()))
    return {"precharge": precharge, "t_sleep": t_sleep, "before": before, "parked": parked, "c1": c1}


# segment 2: sleep and wake on the whole core

def sleep_and_wake(corner, band, pump_code, precharge, parked, c1):
    image = compile_logic(corner.folder, "wake", True, band, pump_code, precharge, False)
    t_stop = T_WAKE + AWAKE.get(corner.name, AWAKE_OTHER)
    params = {"vctrl_park": parked, "vc1_park": c1, "t_kick": T_KICK}
    text = ("* odilc sleep and wake with the control logic\n"
            f".include {corner.header}\n"
            f".include {corner.netlist}\n"
            f".include {ROOT}/netlist/coil.spice\n"
            f".include {ROOT}/netlist/odilc_top.spice\n"
            f".include {ROOT}/benches/standby_wake.sp\n"
            ".param " + " ".join(f"{key}={value:.9g}" for key, value in params.items()) + "\n"
            f"vref_src ref_src 0 PWL({loop_bench.reference_pwl(t_stop, 0.0, t_stop)})\n"
            + pin("standby_pin", True, T_WAKE, t_stop) + pin("rst_pin", False, T_RESET, t_stop)
            + logic_section(corner.vdd, image, held=HELD_OUTPUTS)
            + ".option klu method=trap\n"
            + loop_bench.control("wake", WAKE_PROBES, t_stop, loop_bench.T_STEP))
    log, data = run_deck(corner, "wake", text, WAKE_PROBES, loop_bench.T_STEP)
    return read_wake(corner, log, data, t_stop)


def read_wake(corner, log, data, t_stop):
    changes = wake.state_changes(log)
    if wake.entered(changes, IDLE) is not None:
        raise RuntimeError("the logic entered IDLE, where it would drop bias_en, which this run holds high")
    woken = wake.entered(changes, WAKE)
    closed = wake.entered(changes, ACQUIRE)
    if woken is None or closed is None:
        raise RuntimeError("the logic never went through WAKE to ACQUIRE: states "
                           + ", ".join(f"{s}" for s, _, _ in changes))
    wave = loop_bench.Wave(data, corner.vdd, "xdut.")
    osc_on = first_rise(wave.time, data["v(osc_en)"], corner.vdd)
    if osc_on > T_KICK:
        raise RuntimeError(f"osc_en rose at {osc_on * 1e9:.1f} ns, after the tank's kick")
    park_off = first_fall(wave.time, data["v(park)"], corner.vdd)
    return {"wave": wave, "data": data, "woken": woken[0], "closed": closed[0], "osc_on": osc_on,
            "park_off": park_off, "t_stop": t_stop}


def first_rise(t, v, vdd):
    rises = measure.crossings(t, v, vdd / 2, "rise")
    if rises.size == 0:
        raise RuntimeError("the logic never enabled the oscillator")
    return rises[0]


def first_fall(t, v, vdd):
    falls = measure.crossings(t, v, vdd / 2, "fall")
    if falls.size == 0:
        raise RuntimeError("the DAC was never released from vctrl")
    return falls[0]


def wake_figures(corner, run, failures):
    """Standby power, the wake's timing and vctrl moves, and relock of one sleep and wake run."""
    figures = []
    wave, data = run["wave"], run["data"]
    powers = {name: -corner.vdd * wake.window_mean(wave.time, data[f"i({name})"], T_POWER, DITHER)
              for name in loop_bench.SUPPLIES}
    print("asleep: " + ", ".join(f"{name[1:]} {value * 1e6:.2f} uW" for name, value in powers.items()))
    figures += [(f"standby_{name[1:]}_uw", value * 1e6) for name, value in powers.items()]
    figures.append(("standby_power_uw", sum(powers.values()) * 1e6))
    figures.append(("vctrl_asleep_v", wave.vctrl(T_WAKE)))
    try:
        t_release, _ = wave.release()
        tank = wave.tank()
        before = (wave.time > t_release - TANK_CHECK) & (wave.time < t_release)
        swing = 0.5 * (tank[before].max() - tank[before].min()) if before.any() else 0.0
        print(f"wake: tank {swing:.3f} V peak over the {TANK_CHECK * 1e9:g} ns before the divider's release")
        figures.append(("tank_at_release_v", swing))
        if swing < TANK_RUNNING_V:
            raise RuntimeError(f"the tank swings {swing:.3f} V before the divider's release: not running")
        fb, errors = wave.errors()
        first = ", ".join(f"{error * 1e12:+.1f}" for error in errors[:FIRST_ERRORS])
        print(f"wake: pin at {T_WAKE * 1e9:.1f} ns, WAKE at {run['woken'] * 1e9:.1f} ns, osc_en at "
              f"{run['osc_on'] * 1e9:.1f} ns, DAC released at {run['park_off'] * 1e9:.1f} ns, divider at "
              f"{t_release * 1e9:.1f} ns, ACQUIRE at {run['closed'] * 1e9:.1f} ns; first errors {first} ps")
        figures += [(f"first_error_{k + 1}_ps", error * 1e12) for k, error in enumerate(errors[:FIRST_ERRORS])]
        figures += [("wake_release_ns", (t_release - T_WAKE) * 1e9),
                    ("park_release_mv", (wave.vctrl(t_release) - wave.vctrl(run["park_off"])) * 1e3),
                    ("wake_step_mv", abs(wave.vctrl(fb[0] - 0.2e-9) - wave.vctrl(t_release)) * 1e3),
                    ("vctrl_end_v", wave.vctrl(wave.time[-1])),
                    ("f_vco_ghz", wave.frequency(t_start=wave.time[-1] - 10 * T_REF) / 1e9)]
        relock, final = wake.relock_time(fb, errors, T_WAKE, loop.ONE_DEGREE)
        print(f"wake: final phase error {final * 1e12:.2f} ps, within one degree of it {relock * 1e6:.3f} us "
              f"after the pin")
        figures += [("final_error_ps", final * 1e12), ("relock_us", relock * 1e6)]
    except (RuntimeError, ValueError) as error:
        failures.append(f"wake: {error}")
    return figures


def report(figures):
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def main():
    # the runs take hours, so every line reaches the log as it is printed
    sys.stdout.reconfigure(line_buffering=True)
    corner = loop_bench.Corner()
    ngspice.require_cells(corner.netlist, loop_bench.CELLS)
    print(f"corner: {corner.name}, {corner.vdd} V")

    # the loop bench's calibration: band and fit by the oscillator alone, lock voltage of the whole deck
    band, fit_points = loop_bench.band_and_fit(corner)
    corner.band = band
    centre = lockrun.lock_point([p["v"] for p in fit_points], [p["f"] for p in fit_points],
                                loop_bench.F_LOCK, reach=0.05)[0]
    start, kvco = loop_bench.whole_start(corner, centre, loop_bench.fit_points_slope(fit_points))
    v_lock = start.vctrl
    pump_code = loop.pump_code(abs(kvco))
    c_gates = oscfit.Fit(fit_points, loop_bench.F_LOCK, start.divider_latency).moved(v_lock).c_var
    print(f"whole deck: band {band}, lock {v_lock:.4f} V, gain {kvco / 1e6:.1f} MHz/V, pump code {pump_code}, "
          f"varactor gates {c_gates * 1e12:.3f} pF")

    report([("band_code", band), ("pump_code", pump_code), ("vctrl_lock_v", v_lock)])
    failures = []

    # segment 1
    found = search(corner, band, pump_code, v_lock, c_gates)
    report([("precharge_lsb", found["precharge"] / 16), ("search_us", (found["t_sleep"] - T_STANDBY) * 1e6),
                ("vctrl_before_v", found["before"]), ("vctrl_parked_v", found["parked"]),
                ("park_error_mv", (found["parked"] - found["before"]) * 1e3),
                ("c1_park_error_mv", (found["c1"] - found["before"]) * 1e3)])

    # segment 2
    try:
        run = sleep_and_wake(corner, band, pump_code, found["precharge"], found["parked"], found["c1"])
    except (RuntimeError, ValueError, OSError) as error:
        failures.append(f"sleep and wake: {error}")
        run = None
    if run is not None:
        report(wake_figures(corner, run, failures))

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    for failure in failures:
        print(f"standby bench failed: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        print(f"standby bench failed: {error}", file=sys.stderr)
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"standby: ngspice cpu {cpu.ru_utime + cpu.ru_stime:.1f} s before the failure")
        sys.exit(1)
