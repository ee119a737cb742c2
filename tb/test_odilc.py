"""cocotb cases for odilc_ctrl, closed around the plant of model/plant.py."""

import json
import math
import os
from dataclasses import replace
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from model import loop as loop_model
from model.plant import Inputs, Loop, N_FEEDBACK, load_plant

ROOT = Path(__file__).resolve().parents[1]
STEP_CYCLES = 64

# sequencer states, as in rtl/odilc_ctrl.sv
IDLE, START, SEARCH, PREDICT, TRIM, SOLVE, CLOSE, ACQUIRE, LOCKED, FAIL = range(10)
COARSE, FINE, SLEEP, WAKE, REST, CENTRE = range(10, 16)
STATE_NAMES = ["IDLE", "START", "SEARCH", "PREDICT", "TRIM", "SOLVE", "CLOSE", "ACQUIRE", "LOCKED",
               "FAIL", "COARSE", "FINE", "SLEEP", "WAKE", "REST", "CENTRE"]

# ACQUIRE's limit of lock windows, as in rtl/odilc_ctrl.sv
ACQUIRE_WINDOWS = 12

# precharge waits and the wake rule, as the DAC and the pump were built
COARSE_WAIT, EDGE_WAIT = 768, 512
PRECHARGE_CYCLES = 6 * COARSE_WAIT + 9 * EDGE_WAIT
WAKE_MIN_NS = 155.0
PRECHARGE_BUDGET_MV = 8.0

# registers
REG_CONTROL, REG_BAND, REG_PUMP, REG_DAC, REG_STATUS, REG_COUNT, REG_KVCO, REG_PREDICT = range(8)
REG_KCONST, REG_LOCK_LOW, REG_LOCK_HIGH, REG_WINDOW, REG_SPAN, REG_WAKE = range(8, 14)
KCONST = 3456
WAKE_DEFAULT = 12
LOCK_LOW, LOCK_HIGH = 150, 325

OUTPUTS = ["band", "pump", "dac", "park", "hold", "pump_en", "osc_en", "bias_en", "cmp_en",
           "div_rst_req", "lock", "ref_lost", "cal_done", "cal_fail", "cfg_rdata"]
RESET_VALUES = {"pump_en": 0, "osc_en": 0, "park": 1, "dac": 32, "hold": 0, "div_rst_req": 1,
                "lock": 0, "ref_lost": 0, "cal_done": 0, "cal_fail": 0, "bias_en": 0}

# the DAC's dither period, and the window codes at reset
DITHER_CYCLES = 16
WINDOW_LOW, WINDOW_HIGH = 17, 44


def dither_code(position, phase):
    """DAC code of a dither position in sixteenths at a dither phase, as rtl/odilc_ctrl.sv makes it."""
    high = (position & 15) >> 1
    if position & 1 and phase < 8:
        high += 1
    return (position >> 4) + int((phase & 7) < high)


def ramp_interval(lock_log2):
    """Logic cycles between the lock check's DAC steps."""
    return 1 << min(max(lock_log2 - 10, 0), 4)


def largest_step(codes):
    return max((abs(b - a) for a, b in zip(codes, codes[1:])), default=0)


class Bench:
    def __init__(self, dut, case, plant):
        self.dut = dut
        self.case = case
        self.plant = plant
        self.loop = Loop(plant, vctrl=case.get("vctrl_start", 0.0))
        self.checks = 0
        self.failures = []
        self.reference = True
        self.half_fs = round(1e15 / plant.f_ref)
        self.log2 = {name: int(os.environ[f"ODILC_{name.upper()}_LOG2"]) for name in ("search", "trim", "lock")}
        self.settle = int(os.environ["ODILC_SETTLE_CYCLES"])
        self.states_seen = []
        self.trim_codes = set()
        self.lock_seen = False
        self.pump_seen = False
        self.awake_in_sleep = False
        self.frequency = 0.0
        self.record = {}
        self.t_reset = 0
        self.t_calibrated = 0

    # checks

    def check(self, ok, message):
        self.checks += 1
        if not ok:
            self.failures.append(message)
            self.dut._log.error("%s: %s", self.case["name"], message)
        return ok

    def value(self, name):
        return self.value_of(getattr(self.dut, name))

    def state(self):
        return self.value_of(self.dut.dut.state)

    @staticmethod
    def value_of(handle):
        value = handle.value
        return value.integer if value.is_resolvable else None

    def band_code(self):
        band = self.value("band")
        if band is None:
            return None
        code = bin(band).count("1")
        return code if band == (1 << code) - 1 else -1

    # time

    @property
    def cycle_fs(self):
        return 2 * self.half_fs

    async def cycles(self, count):
        await Timer(count * self.cycle_fs, "fs")

    async def until(self, predicate, limit_cycles, what):
        """Poll every plant step until predicate() holds; a check fails when the limit passes first."""
        end = get_sim_time("fs") + limit_cycles * self.cycle_fs
        while get_sim_time("fs") < end:
            if predicate():
                return True
            await Timer(STEP_CYCLES * self.cycle_fs, "fs")
        return self.check(predicate(), f"{what} within {limit_cycles} cycles")

    # plant

    def start_reference(self):
        self.reference = True
        self.dut.clk_half_fs.value = self.half_fs

    def stop_reference(self):
        self.reference = False
        self.dut.clk_half_fs.value = 0

    async def plant_task(self):
        dut = self.dut
        dut.above_uv.value = round(self.plant.upper_edge * 1e6)
        dut.below_uv.value = round(self.plant.lower_edge * 1e6)
        t_last = get_sim_time("fs")
        sums = self.sums()
        while True:
            await Timer(STEP_CYCLES * 2 * self.half_fs, "fs")
            t_now = get_sim_time("fs")
            new = self.sums()
            self.advance((t_now - t_last) * 1e-15, sums, new)
            t_last, sums = t_now, new

    def sums(self):
        dut = self.dut
        return tuple(self.value_of(handle) or 0 for handle in (dut.cycles, dut.park_cycles, dut.dac_sum))

    def advance(self, dt, before, after):
        dut = self.dut
        cycles = after[0] - before[0]
        parked = after[1] - before[1]
        dac_sum = after[2] - before[2]
        dac_now = self.value("dac")
        park_now = self.value("park")
        if cycles > 0:
            fraction = parked / cycles
            dac_average = dac_sum / cycles
        else:
            fraction = float(park_now or 0)
            dac_average = float(dac_now or 0)

        band = self.band_code()
        pump = self.value("pump")
        state = self.state()
        if state is not None and (not self.states_seen or self.states_seen[-1] != state):
            self.states_seen.append(state)
        if state in (START, SEARCH):
            self.trim_codes = set()
        if state == TRIM and dac_now is not None:
            self.trim_codes.add(dac_now)
        if self.value("lock") == 1:
            self.lock_seen = True
        if self.value("pump_en") == 1:
            self.pump_seen = True
        if state == SLEEP and (self.value("pump_en") != 0 or self.value("osc_en") != 0):
            self.awake_in_sleep = True

        inputs = Inputs(
            band=band if band is not None and band >= 0 else 0,
            pump_code=pump if pump is not None else 0,
            osc_on=self.value("osc_en") == 1,
            divider_on=self.value("div_rst_req") == 0,
            pump_on=self.value("pump_en") == 1,
            park_fraction=min(max(fraction, 0.0), 1.0),
            dac_average=dac_average,
            reference=self.reference,
        )
        self.frequency = self.loop.step(inputs, dt)
        dut.vctrl_uv.value = round(self.loop.vctrl * 1e6)
        dut.dac_out_uv.value = round(self.loop.dac_out * 1e6)
        if self.frequency > 0 and inputs.divider_on:
            dut.div8_half_fs.value = round(128 / self.frequency * 1e15)
        else:
            dut.div8_half_fs.value = 0

    # register port

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.cfg_addr.value = address
        dut.cfg_wdata.value = data
        dut.cfg_we.value = 1
        await FallingEdge(dut.clk)
        dut.cfg_we.value = 0

    async def read(self, address):
        self.dut.cfg_addr.value = address
        await Timer(1, "ps")
        return self.value("cfg_rdata")

    # expectations from the plant

    def park_volts(self):
        return self.plant.dac_voltage(32)

    def search_counts(self):
        window = 1 << self.log2["search"]
        return [self.plant.count(b, self.park_volts(), window) for b in range(17)]

    def acceptable_bands(self):
        target = (1 << self.log2["search"]) / 4
        errors = [abs(count - target) for count in self.search_counts()]
        best = min(errors)
        return {b for b, error in enumerate(errors) if error <= best + 1.0}

    def acceptable_pumps(self, band):
        """Pump codes the model's own rule gives for counts within one of the plant's, at the codes the logic used."""
        codes = sorted(self.trim_codes)
        if len(codes) != 2 or codes[1] - codes[0] != 8:
            self.check(False, f"trim used DAC codes {codes}, not two codes 8 apart")
            return set()
        window = 1 << self.log2["trim"]
        low, high = (self.plant.dac_voltage(code) for code in codes)
        diff = self.plant.count(band, low, window) - self.plant.count(band, high, window)
        scale = 1 << (17 - self.log2["trim"])

        # the logic's constant stands for the design's 150 MHz reference and 1.8 V DAC, as in the model bench
        count_hz = 150e6 / 1024
        codes_ok = set()
        for delta in (-1.5, -1.0, -0.5, 0.0, 0.5, 1.0, 1.5):
            kvco_seen = (diff + delta) * scale * count_hz / (8 * 1.8 / 64)
            codes_ok.add(loop_model.pump_code(kvco_seen, target=210e-6 * 150e6, unit=14e-6))
        return codes_ok

    def lock_eighths(self, band):
        return self.plant.lock_voltage(band) / self.plant.vdd * 512

    # whole sequences

    async def reset(self, cycles=8):
        dut = self.dut
        dut.rst_n.value = 0
        await Timer(cycles * self.cycle_fs, "fs")
        dut.rst_n.value = 1
        self.t_reset = get_sim_time("fs")

    def outputs_known(self, when):
        unknown = [name for name in OUTPUTS if self.value(name) is None]
        return self.check(not unknown, f"outputs {unknown} unknown {when}")

    def startup_values(self, when):
        ok = self.value("park") == 1 and self.value("dac") == 32 and self.value("pump_en") == 0
        return self.check(ok, f"DAC parked at 32 with the pump off {when}"
                          f" (park {self.value('park')}, dac {self.value('dac')}, pump_en {self.value('pump_en')})")

    def calibration_limit(self):
        settle = self.settle
        search = settle + 5 * (64 + (1 << self.log2["search"]))
        trim = 2 * (settle + (1 << self.log2["trim"]))
        return search + trim + settle + 200

    def lock_limit(self):
        return 8 * (1 << self.log2["lock"])

    async def cold_start_to_lock(self, label="cold start"):
        if not await self.until(lambda: self.value("cal_done") == 1 or self.value("cal_fail") == 1,
                                self.calibration_limit(), f"{label}: calibration"):
            return False
        if not self.check(self.value("cal_fail") == 0, f"{label}: cal_fail set"):
            return False
        self.t_calibrated = get_sim_time("fs")
        return await self.until(lambda: self.value("lock") == 1, self.lock_limit(), f"{label}: lock")

    async def check_locked(self, label):
        band = self.band_code()
        accepted = self.acceptable_bands()
        self.check(band in accepted, f"{label}: band {band}, nearest count at {sorted(accepted)}")
        pumps = self.acceptable_pumps(band) if band in accepted else set()
        pump = self.value("pump")
        self.check(pump in pumps, f"{label}: pump code {pump}, expected one of {sorted(pumps)}")
        target = self.plant.lock_voltage(band) if band is not None and band >= 0 else math.nan
        self.check(abs(self.loop.vctrl - target) < 2e-3,
                   f"{label}: vctrl {self.loop.vctrl:.4f} V, lock voltage {target:.4f} V")
        count = await self.read(REG_COUNT)
        quarter = (1 << self.log2["lock"]) // 4
        self.check(count is not None and abs(count - quarter) <= 1, f"{label}: lock count {count}, expected {quarter}")
        self.check(self.value("hold") == 0 and self.value("park") == 0 and self.value("pump_en") == 1,
                   f"{label}: loop not closed in lock")
        self.check(abs(self.frequency - N_FEEDBACK * self.plant.f_ref) < 1e3,
                   f"{label}: oscillator at {self.frequency / 1e9:.6f} GHz")
        return band, pump


async def case_cold_start(bench):
    bench.start_reference()
    await bench.reset()
    await bench.cycles(2)
    bench.startup_values("after reset")
    await bench.cycles(200)
    bench.startup_values("during start-up")
    bench.check(bench.value("osc_en") == 1, "oscillator on at start-up")
    if not await bench.cold_start_to_lock():
        return
    band, pump = await bench.check_locked("cold start")
    status = await bench.read(REG_STATUS)
    at_end = pump in (0, 15)
    bench.check(status is not None and bool(status & 0x20) == at_end,
                f"pump code {pump}: the end-of-range status bit reads {None if status is None else (status >> 5) & 1}")
    if "pump_end" in bench.case:
        bench.check(at_end == bench.case["pump_end"], f"pump code {pump}, at an end of its range: {bench.case['pump_end']}")
    bench.record = {"calibrated_ms": round((bench.t_calibrated - bench.t_reset) * 1e-12, 3),
                    "locked_ms": round((get_sim_time("fs") - bench.t_reset) * 1e-12, 3),
                    "band": band, "pump": pump}

    # lock holds over more windows
    await bench.cycles(3 * (1 << bench.log2["lock"]))
    bench.check(bench.value("lock") == 1, "lock held after three more windows")
    status = await bench.read(REG_STATUS)
    bench.check(status is not None and status & 0x2 == 0,
                f"sticky loss of lock in a clean lock (status {bench.dut.cfg_rdata.value.binstr}, states {bench.states_seen})")
    bench.check(bench.band_code() == band and bench.value("pump") == pump, "codes steady in lock")


async def case_unreachable(bench):
    bench.start_reference()
    await bench.reset()
    await bench.until(lambda: bench.value("cal_fail") == 1, bench.calibration_limit(), "cal_fail")
    await bench.cycles(4 * (1 << bench.log2["lock"]))
    bench.check(bench.value("cal_fail") == 1, "cal_fail stays set")
    bench.check(bench.value("cal_done") == 0, "cal_done clear after a failed calibration")
    bench.check(not bench.pump_seen, "pump stayed off")
    bench.check(not bench.lock_seen, "lock never reported")
    bench.check(bench.state() == FAIL, f"sequencer in FAIL, not {bench.state()}")


async def case_end_band(bench):
    """DR-10: the search ends at an end band with a count a few off 1024."""
    bench.start_reference()
    await bench.reset()
    await bench.until(lambda: bench.value("cal_done") == 1 or bench.value("cal_fail") == 1,
                      bench.calibration_limit(), "calibration result")
    band = bench.band_code()
    if not bench.check(band == bench.case["end_band"], f"search ended at band {band}, not {bench.case['end_band']}"):
        return
    volts = bench.plant.lock_voltage(band)
    eighths = bench.lock_eighths(band)
    failed = bench.value("cal_fail") == 1
    bench.dut._log.info("%s: lock at %.4f V (%.1f eighths), cal_fail %d", bench.case["name"], volts, eighths, failed)
    bench.record = {"lock_v": round(volts, 4), "lock_eighths": round(eighths, 1), "cal_fail": int(failed)}

    # cal_fail wherever the lock voltage leaves 0.5 to 1.2 V, and never well inside the code limits
    if not 0.5 <= volts <= 1.2:
        bench.check(failed, f"lock at {volts:.3f} V passed")
    guard = 3
    if LOCK_LOW + guard <= eighths <= LOCK_HIGH - guard:
        bench.check(not failed, f"lock at {eighths:.1f} eighths failed")
    if eighths < LOCK_LOW - guard or eighths > LOCK_HIGH + guard:
        bench.check(failed, f"lock at {eighths:.1f} eighths passed")
    if failed:
        await bench.cycles(2 * (1 << bench.log2["lock"]))
        bench.check(not bench.pump_seen and not bench.lock_seen, "pump or lock after cal_fail")


async def case_no_reference(bench):
    bench.stop_reference()
    await bench.reset()
    await Timer(20_000_000_000, "fs")
    bench.outputs_known("after reset with no reference")
    bench.check(bench.value("lock") == 0 and bench.value("cal_done") == 0, "no lock and no calibration without a reference")
    bench.check(bench.value("pump_en") == 0 and bench.value("osc_en") == 0, "pump and oscillator off without a reference")
    bench.check(bench.value("park") == 1 and bench.value("dac") == 32, "DAC parked at 32 without a reference")

    # the reference arrives late: an ordinary cold start
    bench.start_reference()
    if await bench.cold_start_to_lock("late reference"):
        await bench.check_locked("late reference")
    bench.check(bench.value("ref_lost") == 0, "ref_lost clear after a late start")


async def case_reference_lost(bench):
    bench.start_reference()
    await bench.reset()
    if not await bench.cold_start_to_lock():
        return
    await bench.check_locked("before the loss")

    bench.stop_reference()
    t_stop = get_sim_time("fs")
    div8_period = 256 / (N_FEEDBACK * bench.plant.f_ref)
    limit_fs = round(14 * div8_period * 1e15)
    while get_sim_time("fs") - t_stop < limit_fs and bench.value("lock") == 1:
        await Timer(round(div8_period * 1e15), "fs")
    waited = (get_sim_time("fs") - t_stop) * 1e-15 / div8_period
    bench.check(bench.value("lock") == 0, f"lock still set {waited:.1f} div8 cycles after the reference stopped")
    bench.check(waited >= 7.5, f"lock cleared after {waited:.1f} div8 cycles, before 8")
    await Timer(round(5 * div8_period * 1e15), "fs")
    bench.check(bench.value("ref_lost") == 1, "ref_lost set while the reference is stopped")
    await Timer(2_000_000_000, "fs")
    bench.check(bench.value("lock") == 0 and bench.value("ref_lost") == 1, "lock clear and ref_lost held while stopped")

    # the reference returns: ref_lost stays until cleared, and the logic calibrates again
    bench.start_reference()
    await bench.cycles(64)
    bench.check(bench.value("ref_lost") == 1, "ref_lost sticky after the reference returns")
    status = await bench.read(REG_STATUS)
    bench.check(status is not None and status & 0x6 == 0x6, f"status {status} lacks the sticky loss and ref_lost bits")
    if await bench.cold_start_to_lock("after the loss"):
        await bench.check_locked("after the loss")
    await bench.write(REG_STATUS, 0x6)
    await bench.cycles(64)
    status = await bench.read(REG_STATUS)
    bench.check(bench.value("ref_lost") == 0 and status is not None and status & 0x6 == 0,
                f"sticky bits not cleared by a write (status {status})")


async def case_standby(bench):
    bench.start_reference()
    await bench.reset()
    dut = bench.dut
    plant = bench.plant
    if "wake_cycles" in bench.case:
        await bench.write(REG_WAKE, bench.case["wake_cycles"])
    else:
        reset_wake = await bench.read(REG_WAKE)
        bench.check(reset_wake == WAKE_DEFAULT, f"wake count {reset_wake} after reset, not {WAKE_DEFAULT}")
    wake = await bench.read(REG_WAKE)
    if not await bench.cold_start_to_lock():
        return
    band, pump = await bench.check_locked("before standby")

    # a standby released during the edge search returns to ACQUIRE with the loop still closed
    if bench.case.get("release_in_search"):
        dut.standby.value = 1
        await bench.until(lambda: bench.state() == FINE, PRECHARGE_CYCLES, "edge search reached")
        dut.standby.value = 0
        await bench.cycles(8)
        bench.check(bench.state() == ACQUIRE and bench.value("park") == 0 and bench.value("pump_en") == 1
                    and bench.value("osc_en") == 1 and bench.value("div_rst_req") == 0,
                    f"standby released in the edge search left state {bench.state()}")
        if not await bench.until(lambda: bench.value("lock") == 1, bench.lock_limit(), "lock after the search"):
            return
    await bench.cycles(2 * (1 << bench.log2["lock"]))
    v_lock = bench.loop.vctrl

    # the search runs with the loop locked, then the pump stops and the DAC parks
    dut.standby.value = 1
    await bench.cycles(8)
    bench.check(bench.value("lock") == 0, "lock cleared in standby")
    states_before = len(bench.states_seen)
    if not await bench.until(lambda: bench.state() == SLEEP, PRECHARGE_CYCLES + 300, "standby reached"):
        return
    steps = bench.states_seen[states_before - 1:]
    bench.check(steps == [LOCKED, COARSE, FINE, CENTRE, SLEEP],
                f"standby went through {[STATE_NAMES[state] for state in steps]}")
    await bench.cycles(4)
    bench.check(bench.value("osc_en") == 0 and bench.value("pump_en") == 0, "oscillator and pump off in standby")
    bench.check(bench.value("div_rst_req") == 1, "divider held in standby")
    bench.check(bench.value("park") == 1 and bench.value("hold") == 0, "C1 parked on the DAC in standby")
    bench.check(bench.band_code() == band and bench.value("pump") == pump, "codes kept in standby")

    # the mean of the two edges drops the window's half-width and leaves its centre
    precharge = (await bench.read(REG_DAC)) >> 6
    v_precharge = plant.dac_voltage(precharge / 16)
    expected = v_lock - plant.cmp_centre
    bench.check(abs(v_precharge - expected) <= plant.lsb / 16 + 0.5e-3,
                f"precharge {precharge} sixteenths ({v_precharge:.5f} V), edge mean at {expected:.5f} V")

    # the parked DAC holds C1 at the precharge position for as long as standby lasts
    await Timer(40_000_000_000, "fs")
    budget = PRECHARGE_BUDGET_MV * 1e-3
    v_c1, v_sleep = bench.loop.v1, bench.loop.vctrl
    bench.record = {"v_lock": round(v_lock, 5), "v_c1": round(v_c1, 5),
                    "error_mv": round((v_c1 - v_lock) * 1e3, 2), "precharge_sixteenths": precharge}
    bench.check(abs(v_c1 - v_lock) < budget and abs(v_sleep - v_lock) < budget,
                f"C1 {v_c1:.5f} V and vctrl {v_sleep:.5f} V in standby against {v_lock:.5f} V in lock")
    bench.check(not bench.awake_in_sleep, "pump or oscillator on in standby")

    # wake: oscillator and pump together, the wake count, DAC released, then the divider
    await FallingEdge(dut.clk)
    dut.standby.value = 0
    trace = []
    for _ in range(wake + 12 + bench.case.get("glide_cycles", 0)):
        await RisingEdge(dut.clk)
        await Timer(1, "ps")
        row = {name: bench.value(name) for name in ("osc_en", "pump_en", "park", "div_rst_req", "dac")}
        row["state"] = bench.state()
        row["phase"] = bench.value_of(dut.dut.dither_phase)
        trace.append(row)

    # the loop starts on the parked dither's own code, and the DAC glides from there
    first = next((k for k, row in enumerate(trace) if row["state"] == ACQUIRE), None)
    if bench.check(first is not None, "ACQUIRE reached after wake"):
        expected = dither_code(precharge, trace[first]["phase"])
        bench.check(trace[first]["dac"] == expected,
                    f"DAC code {trace[first]['dac']} at ACQUIRE's first cycle, the parked dither's {expected}")
        codes = [row["dac"] for row in trace]
        step = largest_step(codes) if None not in codes else None
        bench.check(step is not None and step <= 1, f"DAC code moved {step} codes in one cycle across the wake")
        if "glide_cycles" in bench.case:
            bench.record.update(acquire_code=trace[first]["dac"], parked_code=expected, largest_step=step)
    on = next((k for k, row in enumerate(trace) if row["osc_en"] == 1), None)
    if bench.check(on is not None, "oscillator on after wake"):
        released = next((k for k, row in enumerate(trace) if row["park"] == 0), None)
        divider = next((k for k, row in enumerate(trace) if row["div_rst_req"] == 0), None)
        bench.check(on > 0 and trace[on]["pump_en"] == 1 and trace[on - 1]["pump_en"] == 0, "pump on with the oscillator")
        bench.check(released is not None and released - on == wake,
                    f"DAC released {released} cycles, oscillator at {on}, wake count {wake}")
        if released is not None:
            wait_ns = (released - on) * bench.cycle_fs * 1e-6
            bench.record["wake_ns"] = round(wait_ns, 1)
            bench.check(wait_ns >= WAKE_MIN_NS, f"wake wait {wait_ns:.0f} ns")
            bench.check(all(row["div_rst_req"] == 1 for row in trace[:released + 1]), "divider held until the DAC's release")
        bench.check(divider is not None and released is not None and divider > released,
                    "divider released after the DAC")
    states_before = len(bench.states_seen)
    if not await bench.until(lambda: bench.value("lock") == 1, bench.lock_limit(), "lock after wake"):
        return
    after = bench.states_seen[states_before - 1:]
    bench.check(not ({START, SEARCH, TRIM, SOLVE} & set(after)), f"calibration ran on wake: {after}")
    bench.check(bench.band_code() == band and bench.value("pump") == pump, "codes kept through wake")
    bench.check(bench.value("cal_done") == 1, "cal_done kept through standby")


async def case_lock_check_glide(bench):
    """Over a whole lock window in lock, the DAC glides between the window's codes and each half is checked."""
    bench.start_reference()
    await bench.reset()
    if not await bench.cold_start_to_lock():
        return
    dut = bench.dut
    lock_log2 = bench.log2["lock"]
    window = 1 << lock_log2
    timer = dut.dut.counter.timer
    counting = dut.dut.counter.counting
    for _ in range(2 * window):
        await FallingEdge(dut.clk)
        if counting.value == 1 and bench.value_of(timer) == window - 1:
            break
    else:
        bench.check(False, "no lock window started")
        return

    # one whole window and the gap into the next, sampled mid-cycle
    rows = []
    for _ in range(window + 2 * DITHER_CYCLES):
        rows.append({"dac": bench.value("dac"), "lock": bench.value("lock"),
                     "phase": bench.value_of(dut.dut.dither_phase), "timer": bench.value_of(timer),
                     "counting": bench.value_of(counting), "settled": bench.value_of(dut.dut.ramp_settled)})
        await FallingEdge(dut.clk)

    bench.check(all(row["lock"] == 1 for row in rows), "lock dropped during the window")
    codes = [row["dac"] for row in rows]
    if not bench.check(None not in codes, "DAC code unknown during the window"):
        return
    step = largest_step(codes)
    bench.check(step <= 1, f"DAC code moved {step} codes in one cycle")

    # position: the DAC's mean over each whole dither period, in sixteenths
    start = next(k for k, row in enumerate(rows) if row["phase"] == 0)
    positions = [sum(codes[k:k + DITHER_CYCLES])
                 for k in range(start, len(codes) - DITHER_CYCLES + 1, DITHER_CYCLES)]
    allowed = DITHER_CYCLES // ramp_interval(lock_log2)
    move = largest_step(positions)
    bench.check(move <= allowed, f"DAC position moved {move} sixteenths in one dither period, {allowed} allowed")

    # each half ends on its code, held long enough, and is checked
    held_least = 1 << (lock_log2 - 4)
    record = {"largest_step": step, "largest_move": move}
    for half, end_timer, code in (("low", window // 2, WINDOW_LOW), ("high", 0, WINDOW_HIGH)):
        end = next(k for k, row in enumerate(rows) if row["counting"] == 1 and row["timer"] == end_timer)
        period = (end - start) // DITHER_CYCLES
        if not bench.check(0 <= period < len(positions) and positions[period] == 16 * code,
                           f"{half} half ended off code {code}"):
            continue
        first = period
        while first > 0 and positions[first - 1] == 16 * code:
            first -= 1
        held = end - (start + first * DITHER_CYCLES)
        bench.check(held >= held_least, f"{half} half: code {code} held {held} cycles before the check")
        bench.check(rows[end]["settled"] == 1, f"{half} half not checked")
        half_start = 0 if half == "low" else window // 2
        record[f"glide_{half}"] = start + first * DITHER_CYCLES - half_start
        record[f"held_{half}"] = held
    bench.record = record


async def case_register_write(bench):
    bench.start_reference()
    await bench.reset()
    await bench.until(lambda: bench.state() == SEARCH, 4096, "search")
    await bench.cycles(300)

    # writes that must not disturb the search: the override value, kconst read back
    await bench.write(REG_BAND, 3)
    await bench.write(REG_KCONST, KCONST)
    bench.check(await bench.read(REG_KCONST) == KCONST, "kconst reads back")
    control = await bench.read(REG_CONTROL)
    bench.check(control == 0x1, f"control reads {control}, expected enable alone")
    await bench.until(lambda: bench.state() == TRIM, bench.calibration_limit(), "trim")

    # recalibrate during the trim: the sequence starts again and completes
    await bench.cycles(100)
    await bench.write(REG_CONTROL, 0x5)
    await bench.cycles(4)
    bench.check(bench.state() in (START, SEARCH), f"recalibrate left the state at {bench.state()}")
    bench.check(bench.value("cal_done") == 0, "cal_done clear during recalibration")
    if await bench.cold_start_to_lock("after recalibrate"):
        await bench.check_locked("after recalibrate")
    bench.check(bench.band_code() != 3 or 3 in bench.acceptable_bands(), "the override value leaked into the band")

    # overrides: band and pump from the registers
    await bench.write(REG_PUMP, 2)
    await bench.write(REG_CONTROL, 0x11)
    await bench.cycles(4)
    bench.check(bench.value("pump") == 2, "pump override")
    await bench.write(REG_CONTROL, 0x1)
    await bench.cycles(4)
    bench.check(bench.value("pump") != 2 or 2 in bench.acceptable_pumps(bench.band_code()), "pump override released")


async def case_band_drift(bench):
    """After lock the tank moves by whole band steps: ACQUIRE gives up, the bands are searched
    again with the sticky loss bit kept, and the loop locks on the new nearest band."""
    bench.start_reference()
    await bench.reset()
    if not await bench.cold_start_to_lock("cold start"):
        return
    band_before = bench.band_code()
    steps = bench.case["band_steps"]
    bench.plant = replace(bench.plant, f_band0=bench.plant.f_band0 + steps * bench.plant.band_step)
    bench.loop.plant = bench.plant
    bench.loop._flows.clear()
    lost = await bench.until(lambda: bench.value("lock") == 0, 4 * (1 << bench.log2["lock"]), "lock lost after the move")
    if not lost:
        return
    t_lost = get_sim_time("fs")
    searched = await bench.until(lambda: bench.state() in (START, SEARCH),
                                 (ACQUIRE_WINDOWS + 2) * (1 << bench.log2["lock"]), "a new band search")
    if not searched:
        return

    # vctrl sits past the window's low end, so ACQUIRE gives up on two windows outside, not on its count
    windows = (get_sim_time("fs") - t_lost) / (bench.cycle_fs * (1 << bench.log2["lock"]))
    bench.check(windows < 4, f"ACQUIRE gave up {windows:.2f} windows after the loss, not on two windows outside")
    if await bench.cold_start_to_lock("after the move"):
        band, _ = await bench.check_locked("after the move")
        bench.check(band != band_before, f"band {band} kept after a move of {steps} band steps")
        status = await bench.read(REG_STATUS)
        bench.check(status is not None and status & 0x2 == 0x2, f"sticky loss bit not kept (status {status})")
        bench.check(bench.value("cal_fail") == 0, "cal_fail after a relock")
        bench.record = {"band_before": band_before, "band_after": band, "windows_to_search": round(windows, 2)}


async def case_restart_phases(bench):
    """A recalibrate write at each phase of the lock counter's last cycles: every search starts afresh.

    The write is sampled on the rising edge after the falling edge on which it is driven, so
    it lands when the counter's timer reads one less than the value seen before the write.
    """
    bench.start_reference()
    await bench.reset()
    if not await bench.cold_start_to_lock("cold start"):
        return
    timer = bench.dut.dut.counter.timer
    counting = bench.dut.dut.counter.counting
    for phase in bench.case["phases"]:
        label = f"recalibrate at timer {phase}"
        seen = False
        for _ in range(4 * (1 << bench.log2["lock"])):
            await FallingEdge(bench.dut.clk)
            if counting.value == 1 and bench.value_of(timer) == phase + 1:
                seen = True
                break
        if not bench.check(seen, f"{label}: the lock counter never read {phase + 1}"):
            continue
        await bench.write(REG_CONTROL, 0x5)
        await bench.cycles(4)
        bench.check(bench.state() in (START, SEARCH), f"{label}: state {bench.state()}")
        if await bench.cold_start_to_lock(label):
            await bench.check_locked(label)
    bench.record = {"phases": len(bench.case["phases"])}


async def case_reset_states(bench):
    """Reset injected in every state the sequencer reaches; each time the logic starts again."""
    bench.start_reference()
    dut = bench.dut
    for state in bench.case["states"]:
        name = STATE_NAMES[state]
        dut.standby.value = 0
        dut.reset_state.value = START if state == START else 31
        await bench.reset()
        bench.loop = Loop(bench.plant, vctrl=0.0)
        await bench.cycles(4)

        # drive the sequencer towards the state, armed to reset there
        if state == START:
            pass
        elif state == FAIL:
            # a lock limit below every position makes the trim fail
            await bench.write(REG_LOCK_HIGH, 0)
            dut.reset_state.value = state
        elif state == IDLE:
            dut.reset_state.value = state
            await bench.write(REG_CONTROL, 0x0)
        elif state in (COARSE, FINE, CENTRE, SLEEP, WAKE):
            if not await bench.cold_start_to_lock(f"{name}: cold start"):
                continue
            dut.reset_state.value = state
            dut.standby.value = 1
            if state == WAKE:
                await bench.until(lambda: bench.state() == SLEEP, bench.calibration_limit(), "sleep before wake")
                dut.standby.value = 0
        elif state == REST:
            dut.reset_state.value = state
            await bench.until(lambda: bench.state() == SEARCH, 4096, "search before standby")
            dut.standby.value = 1
        else:
            dut.reset_state.value = state
        if not await bench.until(lambda: dut.injected.value == 1, 2 * bench.calibration_limit(), f"{name} reached"):
            continue

        await bench.cycles(2)
        seen = {output: bench.value(output) for output in RESET_VALUES}
        wrong = {output: got for output, got in seen.items() if got != RESET_VALUES[output]}
        bench.check(not wrong, f"reset in {name}: outputs {wrong}")
        bench.outputs_known(f"in reset from {name}")
        dut.standby.value = 0
        dut.reset_state.value = 31
        await bench.cycles(8)
        bench.check(dut.injected.value == 0, "injected reset released")
        bench.check(bench.state() in (START, SEARCH) and bench.value("park") == 1 and bench.value("dac") == 32,
                    f"after reset in {name} the state is {bench.state()}")
        if state in bench.case.get("relock", []):
            if await bench.cold_start_to_lock(f"after reset in {name}"):
                await bench.check_locked(f"after reset in {name}")
    bench.record = {"states": len(bench.case["states"])}


CASES = {
    "cold_start": case_cold_start,
    "unreachable": case_unreachable,
    "end_band": case_end_band,
    "no_reference": case_no_reference,
    "reference_lost": case_reference_lost,
    "standby": case_standby,
    "register_write": case_register_write,
    "reset_states": case_reset_states,
    "restart_phases": case_restart_phases,
    "band_drift": case_band_drift,
    "lock_check_glide": case_lock_check_glide,
}


def case_plant(case):
    plant = load_plant(ROOT / case["plant"])
    overrides = {}
    if "target_ghz" in case:
        overrides["f_ref"] = case["target_ghz"] * 1e9 / N_FEEDBACK
    if "vdd" in case:
        overrides["vdd"] = case["vdd"]
    if "kvco_scale" in case:
        overrides["kvco_mid"] = plant.kvco_mid * case["kvco_scale"]
    for name in ("window", "cmp_centre"):
        if f"{name}_mv" in case:
            overrides[name] = case[f"{name}_mv"] * 1e-3
    plant = replace(plant, **overrides)

    # an end band whose count at the park voltage sits a given number of counts off
    if "end_band" in case:
        count_hz = plant.f_ref / N_FEEDBACK
        v_park = plant.dac_voltage(32)
        band = case["end_band"]
        wanted = N_FEEDBACK * plant.f_ref + case["count_offset"] * count_hz
        at_band = plant.frequency(band, v_park)
        plant = replace(plant, f_band0=plant.f_band0 + wanted - at_band)

    # the reference is rounded to whole femtoseconds, as the harness makes it
    half_fs = round(1e15 / plant.f_ref)
    return replace(plant, f_ref=1e15 / half_fs)


@cocotb.test()
async def odilc_cases(dut):
    """Every case named in ODILC_CASES, each from reset; a result line a case goes to ODILC_RESULTS."""
    cases = json.loads(Path(os.environ["ODILC_CASES"]).read_text())
    results = []
    for case in cases:
        task = None
        try:
            bench = Bench(dut, case, case_plant(case))
            dut.standby.value = 0
            dut.cfg_we.value = 0
            dut.reset_state.value = 31
            dut.div8_half_fs.value = 0
            task = cocotb.start_soon(bench.plant_task())
            await CASES[case["kind"]](bench)
        except Exception as error:
            # a case that crashes counts as one failure and not as a case run
            dut._log.exception("%s crashed", case.get("name"))
            results.append({"name": case.get("name"), "done": False, "checks": 0,
                            "failures": [f"crashed: {error!r}"]})
            continue
        finally:
            if task is not None:
                task.kill()
        results.append({"name": case["name"], "done": True, "checks": bench.checks,
                        "failures": bench.failures, "record": bench.record,
                        "sim_ms": round(get_sim_time("fs") * 1e-12, 3)})
        dut._log.info("%s: %d checks, %d failed", case["name"], bench.checks, len(bench.failures))
    Path(os.environ["ODILC_RESULTS"]).write_text(json.dumps(results, indent=1))
