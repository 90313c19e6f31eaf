# ------------------------------------------------------------------------------
# test_model.py  known answers of the regulator model
# ------------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import guestrail_model as model  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def linear_path(gain, delay=0.0, tau=1e-9, k_slow=0.0, limit=10.0):
    steps = np.array([0.01, 0.02, 0.05])
    return model.RegulationPath(steps, gain * steps, limit, k_slow, delay, tau)


# ------------------------------------------------------------------------------
# Load step
# ------------------------------------------------------------------------------

def test_first_order_dip():
    # C dv/dt = -G v - I: the dip settles at I / G with no overshoot
    dip, _ = model.load_step(linear_path(1.0), 10e-3, 1e-9, 100e-9, 0.0)
    assert dip == pytest.approx(10e-3, rel=0.02)


def test_dip_scales_with_gain():
    low, _ = model.load_step(linear_path(0.5), 10e-3, 1e-9, 100e-9, 0.0)
    high, _ = model.load_step(linear_path(2.0), 10e-3, 1e-9, 100e-9, 0.0)
    assert low == pytest.approx(20e-3, rel=0.02)
    assert high == pytest.approx(5e-3, rel=0.02)


def test_delay_charge():
    # a fast loop after a 100 ns delay: the capacitor gives up I td
    dip, lowest = model.load_step(linear_path(100.0, delay=100e-9), 10e-3, 1e-9, 100e-9, 0.0)
    assert dip == pytest.approx(10e-3, rel=0.1)
    assert lowest == pytest.approx(100e-9, abs=20e-9)


def test_esr_adds_its_drop():
    slow = linear_path(1e-3, tau=1e-3)
    without, _ = model.load_step(slow, 10e-3, 1e-9, 1.0, 0.0, record=50e-9)
    with_esr, _ = model.load_step(slow, 10e-3, 1e-9, 1.0, 0.2, record=50e-9)
    assert with_esr - without == pytest.approx(2e-3, rel=0.05)


def test_boost_reduces_dip():
    path = linear_path(0.5, delay=50e-9)
    plain, _ = model.load_step(path, 10e-3, 100e-9, 100e-9, 0.01)
    boost = model.Boost(20e-9, [0.0, 100e-9, 1e-6], [0.0, 5e-3, 5e-3])
    boosted, _ = model.load_step(path, 10e-3, 100e-9, 100e-9, 0.01, boost)
    assert boosted < plain
    late = model.Boost(2e-6, [0.0, 100e-9, 1e-6], [0.0, 5e-3, 5e-3])
    unchanged, _ = model.load_step(path, 10e-3, 100e-9, 100e-9, 0.01, late)
    assert unchanged == pytest.approx(plain, rel=1e-6)


def test_current_limit_clips():
    path = linear_path(1.0, limit=5e-3)
    assert path.settled(0.05) == pytest.approx(5e-3)
    assert path.settled(-0.01) == 0.0


def test_bad_path_fails():
    with pytest.raises(model.ModelError):
        model.RegulationPath([0.02, 0.01], [1e-3, 2e-3], 1.0, 0.0, 0.0, 1e-9)
    with pytest.raises(model.ModelError):
        model.RegulationPath([0.01, 0.02], [2e-3, 1e-3], 1.0, 0.0, 0.0, 1e-9)
    with pytest.raises(model.ModelError):
        model.load_step(linear_path(1.0), 10e-3, 1e-9, -1e-9, 0.0)


def test_fit_recovers_delay_and_tau():
    truth = model.RegulationPath([0.005, 0.01, 0.02], [1e-3, 4e-3, 16e-3], 24e-3, 2e5,
                                 40e-9, 20e-9)
    dt = 1e-9
    t = np.arange(-100e-9, 2.5e-6, dt)
    records = {}
    for amplitude in (0.005, 0.01, 0.02):
        error = amplitude * np.clip(t / 100e-9, 0, 1)
        current = np.concatenate((np.zeros(100), truth.respond(error[100:], dt)))
        records[amplitude] = (t, 1.8 - error, current + 1e-4, 600e-9)
    path, rms = model.fit_path(records, 1.8, 1e-4, 24e-3, 2e5)
    assert path.delay == pytest.approx(40e-9, abs=4e-9)
    assert path.tau == pytest.approx(20e-9, rel=0.2)
    assert rms < 0.3e-3


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_flat_noise_integral():
    frequency = np.logspace(1, 5, 401)
    density = np.full_like(frequency, 100e-9)
    assert model.integrate_rms(frequency, density) == pytest.approx(
        100e-9 * math.sqrt(1e5 - 10), rel=1e-3)


def test_closed_loop_passes_noise_inside_bandwidth():
    frequency = np.logspace(1, 5, 401)
    density = np.full_like(frequency, 100e-9)
    rms = model.closed_loop_noise(frequency, density, 100.0, 0.0, 0.0, 1e-9, 100e-9, 0.0, 1e6)
    assert rms == pytest.approx(31.6e-6, rel=0.02)


def test_closed_loop_cuts_noise_above_crossover():
    # G / (2 pi C) = 1.6 kHz: only the band below about it passes
    frequency = np.logspace(1, 5, 401)
    density = np.full_like(frequency, 100e-9)
    rms = model.closed_loop_noise(frequency, density, 1e-3, 0.0, 0.0, 1e-9, 100e-9, 0.0, 1e6)
    assert rms == pytest.approx(100e-9 * math.sqrt(1.59e3 * math.pi / 2), rel=0.1)


def test_bad_noise_fails():
    frequency = np.logspace(1, 5, 11)
    with pytest.raises(model.ModelError):
        model.closed_loop_noise(frequency, -np.ones(11) * 1e-9, 1.0, 0.0, 0.0, 1e-9, 1e-7, 0.0, 1e3)
    with pytest.raises(model.ModelError):
        model.closed_loop_noise(np.logspace(2, 5, 11), np.ones(11) * 1e-9, 1.0, 0.0, 0.0, 1e-9,
                                1e-7, 0.0, 1e3)
    with pytest.raises(model.ModelError):
        model.closed_loop_noise(frequency[::-1], np.ones(11) * 1e-9, 1.0, 0.0, 0.0, 1e-9, 1e-7,
                                0.0, 1e3)


# ------------------------------------------------------------------------------
# Error budget
# ------------------------------------------------------------------------------

def test_budget_known_answer():
    budget = model.error_budget(1.81, 1.79, 1.800, 1.8018, 0.0, 0.0)
    assert budget["balance_pct"] == pytest.approx(0.0, abs=1e-9)
    assert budget["load_regulation_pct"] == pytest.approx(100 * 0.01 / 1.8)
    assert budget["line_regulation_pct"] == pytest.approx(0.1)
    assert budget["error_worst_pct"] == pytest.approx(0.1 + 100 * 0.01 / 1.8)


def test_budget_either_order():
    one = model.error_budget(1.805, 1.795, 1.799, 1.801, 4e-3, 0.003)
    other = model.error_budget(1.795, 1.805, 1.801, 1.799, 4e-3, 0.003)
    assert one == pytest.approx(other)


def test_budget_sign_and_random_parts():
    low = model.error_budget(1.78, 1.78, 1.78, 1.78, 0.0, 0.0)
    assert low["balance_pct"] == pytest.approx(-100 * 0.02 / 1.8)
    assert low["error_worst_pct"] == pytest.approx(100 * 0.02 / 1.8)
    noisy = model.error_budget(1.8, 1.8, 1.8, 1.8, 4e-3, 0.003)
    assert noisy["error_worst_pct"] == pytest.approx(100 * (4e-3 * 1.5 / 1.8 + 0.003))
    assert noisy["error_rss_pct"] == pytest.approx(100 * math.hypot(4e-3 * 1.5 / 1.8, 0.003))


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def test_figures_read():
    text = "v_rest              =  1.804139e+00 from=  7.0e-05 to=  8.0e-05\nundershoot_mv = 14.7\n"
    figures = model.read_figures(text, ["v_rest", "undershoot_mv"])
    assert figures == {"v_rest": 1.804139, "undershoot_mv": 14.7}


def test_figures_missing_or_garbled_fail():
    with pytest.raises(model.ModelError):
        model.read_figures("v_rest = 1.8\n", ["v_rest", "undershoot_mv"])
    with pytest.raises(model.ModelError):
        model.read_figures("undershoot_mv = 14.x7\n", ["undershoot_mv"])
    with pytest.raises(model.ModelError):
        model.read_figures("undershoot_mv = nan\n", ["undershoot_mv"])


def test_table_read(tmp_path):
    path = tmp_path / "step.txt"
    path.write_text("time v(vout) i(vforce)\n0 1.8 1e-4\n1e-9 1.79 2e-4\n")
    table = model.read_table(str(path), ["time", "i(vforce)"])
    assert list(table["i(vforce)"]) == [1e-4, 2e-4]


@pytest.mark.parametrize("name", ["model_garbled_row.txt", "model_time_backwards.txt",
                                  "model_header_only.txt", "model_no_such_file.txt"])
def test_bad_tables_fail(name):
    with pytest.raises(model.ModelError):
        model.read_table(os.path.join(CASES, name), ["time", "i(vforce)"])


def test_missing_column_fails(tmp_path):
    path = tmp_path / "step.txt"
    path.write_text("time v(vout)\n0 1.8\n1e-9 1.79\n")
    with pytest.raises(model.ModelError):
        model.read_table(str(path), ["time", "i(vforce)"])


# ------------------------------------------------------------------------------
# Thermal noise of the bodies that .noise leaves silent
# ------------------------------------------------------------------------------

def test_divider_known_answer():
    # 80 kOhm at 27 C, gained by 1.5, is 54.6 nV/sqrt(Hz) at VOUT
    assert model.silent_noise([(80e3, 1.5)], 27.0) == pytest.approx(54.6e-9, rel=2e-3)


def test_thermal_density_follows_temperature_and_value():
    room = model.thermal_density(80e3, 27.0)
    assert model.thermal_density(320e3, 27.0) == pytest.approx(2 * room, rel=1e-9)
    assert model.thermal_density(80e3, 85.0) == pytest.approx(room * math.sqrt(358.15 / 300.15), rel=1e-9)


def test_silent_terms_add_in_quadrature():
    one = model.silent_noise([(80e3, 1.5)], 27.0)
    two = model.silent_noise([(80e3, 1.5), (80e3, 1.5)], 27.0)
    assert two == pytest.approx(math.sqrt(2) * one, rel=1e-9)
    small = model.silent_noise([(349e3, 0.04)], 27.0)
    assert model.silent_noise([(80e3, 1.5), (349e3, 0.04)], 27.0) == pytest.approx(math.hypot(one, small), rel=1e-9)


def test_silent_noise_raises_the_rms():
    frequency = np.logspace(1, 5, 401)
    density = np.full_like(frequency, 100e-9)
    total = model.with_silent_noise(density, 54.6e-9)
    assert total[0] == pytest.approx(math.hypot(100e-9, 54.6e-9), rel=1e-9)
    assert model.integrate_rms(frequency, total) > model.integrate_rms(frequency, density)


def test_divider_terms_from_an_operating_point():
    # 120 kOhm over 240 kOhm at 5 uA: VFB 1.2 V, Thevenin 80 kOhm, gain 1.5
    thevenin, gain = model.divider_noise_terms(1.8, 1.2, 5e-6)
    assert thevenin == pytest.approx(80e3, rel=1e-9)
    assert gain == pytest.approx(1.5, rel=1e-9)


@pytest.mark.parametrize("v_out, v_fb, current", [(1.8, 1.9, 5e-6), (1.8, 1.2, 0.0), (1.8, -0.1, 5e-6),
                                                  (1.8, 1.2, float("nan"))])
def test_bad_divider_point_fails(v_out, v_fb, current):
    with pytest.raises(model.ModelError):
        model.divider_noise_terms(v_out, v_fb, current)


@pytest.mark.parametrize("resistors, temperature", [([(-80e3, 1.5)], 27.0), ([(80e3, float("inf"))], 27.0),
                                                    ([(80e3, 1.5)], -300.0), ([(float("nan"), 1.5)], 27.0)])
def test_bad_silent_terms_fail(resistors, temperature):
    with pytest.raises(model.ModelError):
        model.silent_noise(resistors, temperature)


def test_bad_silent_density_fails():
    with pytest.raises(model.ModelError):
        model.with_silent_noise(np.ones(3), -1e-9)
