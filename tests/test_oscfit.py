import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import oscfit


def write_run(path, f_before, f_after, c_var, leak=20e-9, ripple=2e-4):
    """Tank and vctrl source current of one tuning run, as settle_osc.sp writes them."""
    t = np.arange(0, 12e-9, 1e-12)
    ramp = np.clip((t - oscfit.T_STEP) / 200e-12, 0, 1)
    phase = np.where(t < oscfit.T_STEP, f_before * t,
                     f_before * oscfit.T_STEP + f_before * (t - oscfit.T_STEP)
                     + (f_after - f_before) * np.cumsum(ramp) * 1e-12)
    tank = np.sin(2 * np.pi * phase)
    # the source's current flows out of vctrl into the gates: negative while vctrl rises
    slope = np.where((t > oscfit.T_STEP) & (t < oscfit.T_STEP + 200e-12), oscfit.STEP_V / 200e-12, 0.0)
    current = -c_var * slope - leak + ripple * np.sin(2 * np.pi * 2 * phase)
    rows = np.column_stack([t, 0.5 + tank / 2, 0.5 - tank / 2, current])
    path.write_text("time vp vn ictrl\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows))


def test_point_reads_both_frequencies_and_the_gate_charge(tmp_path):
    path = tmp_path / "tune_0.8000.txt"
    write_run(path, 4.81e9, 4.806e9, 0.12e-12)
    point = oscfit.point(path, 0.8)
    assert point["f"] == pytest.approx(4.81e9, rel=2e-5)
    assert point["f_step"] == pytest.approx(4.806e9, rel=2e-5)
    assert point["c_var"] == pytest.approx(0.12e-12, rel=0.02)


def test_point_refuses_a_dead_tank(tmp_path):
    path = tmp_path / "tune_0.8000.txt"
    t = np.arange(0, 12e-9, 1e-12)
    rows = np.column_stack([t, np.full_like(t, 0.5), np.full_like(t, 0.5), np.zeros_like(t)])
    path.write_text("time vp vn ictrl\n" + "\n".join(" ".join(f"{x:.6e}" for x in row) for row in rows))
    with pytest.raises(ValueError):
        oscfit.point(path, 0.8)


def test_point_refuses_a_missing_file(tmp_path):
    with pytest.raises(ValueError):
        oscfit.point(tmp_path / "tune_0.8000.txt", 0.8)


def test_fit_of_an_exact_cubic():
    def f(v):
        u = v - 0.86
        return 4.8e9 - 180e6 * u - 90e6 * u**2 + 60e6 * u**3

    points = [{"v": v, "f": f(v), "f_step": f(v + oscfit.STEP_V), "c_var": 0.1e-12 + 0.1e-12 * v}
              for v in (0.76, 0.81, 0.86, 0.91, 0.96)]
    fit = oscfit.Fit(points, 4.8e9, 0.5e-9)
    assert fit.v_lock == pytest.approx(0.86, abs=1e-9)
    assert fit.kvco == pytest.approx(-180e6, rel=1e-6)
    assert fit.coefficients[1] == pytest.approx(-90e6, rel=1e-6)
    assert fit.coefficients[2] == pytest.approx(60e6, rel=1e-6)
    assert fit.c_var == pytest.approx(0.186e-12)
    assert fit.u_low == pytest.approx(-0.10) and fit.u_high == pytest.approx(0.12)


def test_fit_refuses_points_that_miss_the_target():
    points = [{"v": v, "f": 4.9e9 - 1e8 * v, "f_step": 4.9e9 - 1e8 * (v + 0.02), "c_var": 1e-13}
              for v in (0.7, 0.8, 0.9)]
    with pytest.raises(ValueError):
        oscfit.Fit(points, 4.8e9, 0.5e-9)


def test_moved_fit_locks_at_the_new_voltage():
    points = [{"v": v, "f": 4.8e9 - 200e6 * (v - 0.86), "f_step": 4.8e9 - 200e6 * (v + 0.02 - 0.86),
               "c_var": 0.1e-12 * v} for v in (0.76, 0.81, 0.86, 0.91, 0.96)]
    fit = oscfit.Fit(points, 4.8e9, 0.5e-9)
    moved = fit.moved(0.74)
    assert moved.v_lock == pytest.approx(0.74)
    assert fit.v_lock == pytest.approx(0.86, abs=1e-9)
    assert moved.coefficients == fit.coefficients and moved.kvco == fit.kvco
    assert moved.c_var == pytest.approx(0.076e-12)
    assert fit.moved(0.93).c_var == pytest.approx(0.091e-12)
    with pytest.raises(ValueError):
        fit.moved(float("nan"))
