import numpy as np
import pytest

import trip
import xo

PERIOD = xo.PERIOD
VDD = 1.2
POINTS = 128


def ramp_run(points, edge_cycle, rising, back=(), ripple=2.5e-3, step=6e-3):
    """det switching at edge_cycle, a hold sawtooth and a replica step with det."""
    cycles = trip.RAMP_CYCLES
    time = np.arange(cycles * POINTS + 1) * PERIOD / POINTS
    phase = (time / PERIOD) % 1.0
    hold = 0.65 + ripple * phase
    high = time >= edge_cycle * PERIOD if rising else time < edge_cycle * PERIOD
    for cycle in back:
        high ^= (time >= cycle * PERIOD) & (time < (cycle + 0.5) * PERIOD)
    det = np.where(high, VDD, 0.0)
    replica = 0.65 + np.where(high, step, 0.0)
    return time, {"det": det, "hold": hold, "replica": replica}


def test_ramp_points_follow_the_trip():
    points = trip.ramp_points(0.32, trip.RISE)
    assert points[0] == (0.0, pytest.approx(0.315))
    assert points[-1][0] == pytest.approx(200 * PERIOD)
    assert points[-1][1] == pytest.approx(0.323)


def test_envelope_between_corners():
    points = [(0.0, 0.30), (1e-3, 0.30), (2e-3, 0.34)]
    assert trip.envelope_at(points, 1.5e-3) == pytest.approx(0.32)
    assert trip.envelope_at(points, 0.5e-3) == pytest.approx(0.30)


def test_rising_edge_on_the_ramp():
    points = trip.ramp_points(0.32, trip.RISE)
    time, wave = ramp_run(points, 120.3, True)
    found = trip.ramp_edge(time, wave, VDD, points, True)
    assert found["amplitude"] == pytest.approx(0.32 - 0.005 + 0.008 * 80.3 / 160, abs=2e-6)
    assert found["back"] == 0
    assert found["ripple"] == pytest.approx(2.5e-3, rel=0.02)
    assert found["hysteresis"] == pytest.approx(6e-3, rel=1e-3)


def test_falling_edge_keeps_the_hysteresis_sign():
    points = trip.ramp_points(0.32, trip.FALL)
    time, wave = ramp_run(points, 150.5, False)
    found = trip.ramp_edge(time, wave, VDD, points, False)
    assert found["amplitude"] == pytest.approx(0.32 - 0.004 - 0.012 * 110.5 / 160, abs=2e-6)
    assert found["hysteresis"] == pytest.approx(6e-3, rel=1e-3)


def test_swapped_edge_is_not_taken():
    points = trip.ramp_points(0.32, trip.RISE)
    time, wave = ramp_run(points, 120.3, False)
    with pytest.raises(xo.MeasurementError):
        trip.ramp_edge(time, wave, VDD, points, True)


def test_toggling_after_the_rise_is_counted():
    points = trip.ramp_points(0.32, trip.RISE)
    time, wave = ramp_run(points, 120.3, True, back=(122, 125))
    assert trip.ramp_edge(time, wave, VDD, points, True)["back"] == 2


def test_det_high_before_the_ramp_fails():
    points = trip.ramp_points(0.32, trip.RISE)
    time, wave = ramp_run(points, 20.0, True)
    with pytest.raises(xo.MeasurementError):
        trip.ramp_edge(time, wave, VDD, points, True)


def test_fall_on_the_quick_drop_fails():
    points = trip.ramp_points(0.32, trip.FALL)
    time, wave = ramp_run(points, 35.0, False)
    with pytest.raises(xo.MeasurementError):
        trip.ramp_edge(time, wave, VDD, points, False)


def test_det_that_never_rises_fails():
    points = trip.ramp_points(0.32, trip.RISE)
    time, wave = ramp_run(points, 500.0, True)
    with pytest.raises(xo.MeasurementError):
        trip.ramp_edge(time, wave, VDD, points, True)


def test_missing_probe_fails():
    points = trip.ramp_points(0.32, trip.RISE)
    time, wave = ramp_run(points, 120.3, True)
    del wave["replica"]
    with pytest.raises(xo.MeasurementError):
        trip.ramp_edge(time, wave, VDD, points, True)


def test_ripple_outside_the_run_fails():
    time = np.linspace(0, 2 * PERIOD, 257)
    with pytest.raises(xo.MeasurementError):
        trip.ripple(time, np.zeros_like(time), 0.5 * PERIOD)


def test_tripped_reads_the_last_eight_cycles():
    time = np.linspace(0, trip.CYCLES * PERIOD, trip.CYCLES * 64 + 1)
    late = np.where(time > 43 * PERIOD, VDD, 0.0)
    assert trip.tripped(time, late, VDD)
    later = np.where(time > 45 * PERIOD, VDD, 0.0)
    assert not trip.tripped(time, later, VDD)
    with pytest.raises(xo.MeasurementError):
        trip.tripped(time[time < 41 * PERIOD], late[time < 41 * PERIOD], VDD)
