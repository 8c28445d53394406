import numpy as np
import pytest

import codestep
import step_response
import xo

PERIOD = xo.PERIOD


def drain(cycles, dc, points=200):
    """A 0.4 V swing on a known dc, dc(t) a function of time."""
    time = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    return time, dc(time) + 0.4 * np.sin(2 * np.pi * time / PERIOD)


def dip(depth, settle):
    """Drain at 0.53 V that dips by depth for one cycle at cycle 10, back by cycle 10 + settle."""
    def dc(time):
        cycle = time / PERIOD
        return 0.53 - depth * np.clip(1 - (cycle - 10) / settle, 0, 1) * (cycle >= 10)
    return dc


def test_cycle_means_remove_the_swing():
    time, value = drain(30, lambda t: 0.53 + 0 * t)
    means = step_response.cycle_means(time, value, 0.0, 30)
    assert len(means) == 30
    assert np.allclose(means, 0.53, atol=1e-6)


def test_cycle_means_follow_a_ramp_at_each_cycle_centre():
    slope = 0.01 / PERIOD
    time, value = drain(20, lambda t: 0.5 + slope * t)
    means = step_response.cycle_means(time, value, 3 * PERIOD, 10)
    assert np.allclose(means, 0.5 + 0.01 * (np.arange(3, 13) + 0.5), atol=1e-5)


def test_cycle_means_start_between_samples():
    time, value = drain(20, lambda t: 0.53 + 0.1 * (t > 5 * PERIOD))
    means = step_response.cycle_means(time, value, 2.3 * PERIOD, 6)
    assert means[1] == pytest.approx(0.53, abs=1e-4)
    assert means[2] == pytest.approx(0.53 + 0.1 * 0.3, abs=1e-3)
    assert means[3] == pytest.approx(0.63, abs=1e-4)


def test_overshoot_and_settle_of_a_dip():
    time, value = drain(120, dip(0.08, 20))
    means = step_response.cycle_means(time, value, 0.0, 120)
    final, drift = step_response.final_value(means, 20)
    assert final == pytest.approx(0.53, abs=1e-6)
    assert drift == pytest.approx(0, abs=1e-6)
    excursion, sign, at = step_response.overshoot(means, final)
    assert excursion == pytest.approx(0.08 * (1 - 0.5 / 20), abs=1e-3)
    assert sign == -1
    assert at == 10
    # the dip falls within 5 mV once 1 - (c - 10) / 20 < 5 / 80, from cycle 29
    assert step_response.settle_cycles(means, final, 5e-3, 40) == 29


def test_overshoot_upwards_keeps_its_sign():
    means = 0.53 + np.array([0.0, 0.02, -0.01, 0.05, 0.0, 0.0])
    assert step_response.overshoot(means, 0.53)[:2] == (pytest.approx(0.05), 1)
    means = 0.53 - np.array([0.0, 0.02, -0.01, 0.05, 0.0, 0.0])
    assert step_response.overshoot(means, 0.53)[:2] == (pytest.approx(0.05), -1)


def test_overshoot_picks_the_larger_either_way():
    first = 0.53 + np.array([0.03, -0.04, 0, 0])
    second = 0.53 + np.array([-0.04, 0.03, 0, 0])
    assert step_response.overshoot(first, 0.53)[:2] == (pytest.approx(0.04), -1)
    assert step_response.overshoot(second, 0.53)[:2] == (pytest.approx(0.04), -1)


def test_settle_counts_the_last_cycle_outside_the_band():
    means = 0.53 + np.array([0.02, 0.001, 0.006, 0.004, 0.0] + [0.0] * 20)
    assert step_response.settle_cycles(means, 0.53, 5e-3, 10) == 3
    assert step_response.settle_cycles(means, 0.53, 10e-3, 10) == 1
    assert step_response.settle_cycles(np.full(20, 0.53), 0.53, 5e-3, 10) == 0


def test_a_drain_still_moving_at_the_end_fails():
    means = 0.53 + np.concatenate([np.zeros(20), [0.01], np.zeros(5)])
    with pytest.raises(xo.MeasurementError):
        step_response.settle_cycles(means, 0.53, 5e-3, 10)


def test_final_value_shows_a_drift():
    means = np.linspace(0.50, 0.52, 40)
    final, drift = step_response.final_value(means, 20)
    assert final == pytest.approx(np.mean(means[-20:]))
    assert drift == pytest.approx(0.02 / 39 * 10, rel=1e-6)
    assert step_response.final_value(means[::-1], 20)[1] == pytest.approx(-0.02 / 39 * 10, rel=1e-6)


def test_short_or_garbled_input_fails():
    time, value = drain(10, lambda t: 0.53 + 0 * t)
    with pytest.raises(xo.MeasurementError):
        step_response.cycle_means(time, value, 0.0, 11)
    with pytest.raises(xo.MeasurementError):
        step_response.cycle_means(time[:-5], value, 0.0, 10)
    broken = value.copy()
    broken[7] = np.nan
    with pytest.raises(xo.MeasurementError):
        step_response.cycle_means(time, broken, 0.0, 5)
    with pytest.raises(xo.MeasurementError):
        step_response.cycle_means(time[::-1], value, 0.0, 5)
    with pytest.raises(xo.MeasurementError):
        step_response.cycle_means(time[::20], value[::20], 0.0, 5)
    with pytest.raises(xo.MeasurementError):
        step_response.final_value(np.full(30, 0.53), 20)
    with pytest.raises(xo.MeasurementError):
        step_response.overshoot([], 0.53)
    with pytest.raises(xo.MeasurementError):
        step_response.settle_cycles(np.full(30, 0.53), 0.53, 0.0, 10)


def test_inputs_step_valid_and_the_code():
    text = codestep.inputs(1.2, 1e-3, 2e-3)
    lines = {line.split()[0]: line for line in text.splitlines()}
    assert "v0=0 v1=1.2 v2=1.2" in lines["Xvalid"]
    assert "v0=1.2 v1=1.2 v2=1.2" in lines["Xc4"]
    assert "v0=1.2 v1=1.2 v2=0" in lines["Xc1"]
    assert "v0=1.2 v1=0 v2=1.2" in lines["Xc0"]
    assert all("t1=0.001 t2=0.002" in line for line in lines.values())


def test_a_run_short_of_its_stop_fails():
    time = np.linspace(0, 10e-3, 1001)
    step_response.check_end(time, 10e-3)
    with pytest.raises(xo.MeasurementError):
        step_response.check_end(time[:-10], 10e-3)
    with pytest.raises(xo.MeasurementError):
        step_response.check_end(np.array([]), 10e-3)
