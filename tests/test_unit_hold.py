import numpy as np
import pytest

import unit_hold
import xo

VDD = 1.2


def waves(code, valid, done, det_en, vdd_logic, points=11, logic_rst_n=1):
    time = np.linspace(0, 1e-3, points)
    flat = lambda value: np.full(points, float(value))
    wave = {"vdd": flat(VDD), "vdd_logic": flat(vdd_logic), "clk_valid": flat(valid * VDD),
            "cal_done": flat(done * VDD), "det_en": flat(det_en * VDD), "logic_rst_n": flat(logic_rst_n * VDD)}
    for bit in range(5):
        wave[f"code{bit}"] = flat(VDD if code >> bit & 1 else 0.0)
    return time, wave


def test_pwl_steps_after_each_event():
    text = unit_hold.pwl([(0, 1), (1e-6, 0), (3e-6, 1)], VDD, edge=10e-9)
    assert text == "pwl(0 1.2 1e-06 1.2 1.01e-06 0 3e-06 0 3.01e-06 1.2)"


def test_pwl_refuses_events_out_of_order():
    with pytest.raises(ValueError):
        unit_hold.pwl([(0, 1), (2e-6, 0), (1e-6, 1)], VDD)
    with pytest.raises(ValueError):
        unit_hold.pwl([(1e-6, 1)], VDD)
    with pytest.raises(ValueError):
        unit_hold.pwl([], VDD)


def test_code_events_pick_one_bit():
    codes = [(0, 31), (1e-6, 16), (2e-6, 1)]
    assert unit_hold.code_events(codes, 4) == [(0, 1), (1e-6, 1), (2e-6, 0)]
    assert unit_hold.code_events(codes, 0) == [(0, 1), (1e-6, 0), (2e-6, 1)]


def test_level_leaves_the_middle_undefined():
    assert unit_hold.level(1.0, VDD) == 1
    assert unit_hold.level(0.1, VDD) == 0
    assert unit_hold.level(0.6, VDD) is None


def test_state_reads_code4_as_the_top_bit():
    time, wave = waves(16, 1, 0, 1, VDD)
    state = unit_hold.state_at(time, wave, 0.5e-3)
    assert state == {"code": 16, "valid": 1, "done": 0, "det_en": 1, "header_on": 1, "logic_rst_n": 1}
    time, wave = waves(1, 0, 1, 0, 0.0, logic_rst_n=0)
    state = unit_hold.state_at(time, wave, 0.5e-3)
    assert state == {"code": 1, "valid": 0, "done": 1, "det_en": 0, "header_on": 0, "logic_rst_n": 0}


def test_state_with_a_floating_bit_matches_no_code():
    time, wave = waves(21, 1, 1, 0, 0.0)
    wave["code2"][:] = 0.5 * VDD
    state = unit_hold.state_at(time, wave, 0.5e-3)
    assert state["code"] is None
    assert not unit_hold.matches(state, {"code": 21})
    assert unit_hold.matches(state, {"done": 1, "valid": 1})


def test_held_state_sees_a_glitch_inside_the_window():
    time, wave = waves(21, 1, 1, 0, 0.0)
    assert unit_hold.held_state(time, wave, 0, 1e-3) == {"code": 21, "valid": 1, "done": 1, "det_en": 0}
    wave["code4"][5] = 0.0
    wave["cal_done"][3] = 0.7 * VDD
    state = unit_hold.held_state(time, wave, 0, 1e-3)
    assert state["code"] is None and state["done"] is None and state["valid"] == 1
    assert unit_hold.held_state(time, wave, 0.6e-3, 1e-3)["code"] == 21


def test_held_state_of_an_empty_window_fails():
    time, wave = waves(21, 1, 1, 0, 0.0)
    with pytest.raises(xo.MeasurementError):
        unit_hold.held_state(time, wave, 2e-3, 3e-3)


def test_state_outside_the_run_fails():
    time, wave = waves(31, 0, 0, 1, VDD)
    with pytest.raises(xo.MeasurementError):
        unit_hold.state_at(time, wave, 2e-3)


def edge_pulses(heights):
    time = np.linspace(0, 100e-6, 100001)
    tree = np.where((time % 20e-6) < 10e-6, 0.0, VDD)
    current = np.zeros_like(time)
    for start, height in zip([10e-6, 30e-6, 50e-6], heights):
        current[(time >= start) & (time < start + 0.5e-6)] = height
    return time, current, tree


@pytest.mark.parametrize("heights", [(1e-6, 4e-6, 2e-6), (4e-6, 2e-6, 1e-6), (1e-6, 2e-6, 4e-6)])
def test_edge_current_takes_the_largest_edge(heights):
    time, current, tree = edge_pulses(heights)
    assert unit_hold.edge_current(time, current, tree, VDD, 0, 60e-6) == pytest.approx(2e-6, rel=1e-2)


def test_edge_current_ignores_current_before_the_edge():
    time, current, tree = edge_pulses((1e-6, 4e-6, 2e-6))
    assert unit_hold.edge_current(time, current[::-1].copy(), tree, VDD, 0, 60e-6) < 1e-6


def test_edge_current_without_a_clock_fails():
    time = np.linspace(0, 100e-6, 1001)
    with pytest.raises(xo.MeasurementError):
        unit_hold.edge_current(time, np.zeros_like(time), np.zeros_like(time), VDD, 0, 100e-6)


def test_deck_presets_both_nodes_of_every_latch():
    class Corner:
        header = "header.spice"
        netlist = "cells.spice"
        vdd = VDD

    states = {"por_n": [(0, 0), (1e-4, 1)], "done": [(0, 0)]}
    text = unit_hold.deck(Corner(), states, 1e-4, supply_start=0.5, presets={"done": 1, "valid": 0, "code": 2})
    line = next(line for line in text.splitlines() if line.startswith(".ic"))
    assert "v(xdut.done)=0.6 " in line and "v(xdut.done_n)=0 " in line
    assert "v(xdut.valid)=0 " in line and "v(xdut.valid_n)=0.6 " in line
    assert "v(xdut.code1)=0.6 " in line and "v(xdut.code0)=0 " in line
    assert line.count("=") == 14
    assert "Xbuffer_done done_state done_in logic_supply 0 logic_buffer" in text
    assert "Xbuffer_por_n" not in text


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(xo.MeasurementError):
        xo.read_wrdata(tmp_path / "run.dat", unit_hold.SAVED)


PULSE_START = 400e-6
PULSE_END = 400.04e-6


def short_por_waves(supply_rise=400.1e-6, release=400.3e-6, collapsed=True):
    """Logic supply rising over 100 ns from supply_rise, logic_rst_n rising at release."""
    time, wave = waves(31, 0, 0, 1, VDD, points=100001)
    wave["vdd_logic"] = np.clip((time - supply_rise) / 100e-9, 0.0, 1.0) * VDD
    if not collapsed:
        wave["vdd_logic"][time < supply_rise] = 0.5 * VDD
    wave["logic_rst_n"] = np.where(time < release, 0.0, VDD)
    return time, wave


def test_logic_release_after_the_supply():
    time, wave = short_por_waves()
    ok, late, supply = unit_hold.logic_release(time, wave, VDD, PULSE_START, PULSE_END)
    assert ok
    assert late == pytest.approx(100e-9, abs=2e-9)
    assert supply == pytest.approx(VDD, abs=0.02)


def test_logic_release_before_the_supply_fails():
    time, wave = short_por_waves(release=400.12e-6)
    ok, late, supply = unit_hold.logic_release(time, wave, VDD, PULSE_START, PULSE_END)
    assert not ok
    assert supply == pytest.approx(0.15 * VDD, abs=0.02)


def test_logic_release_of_a_long_pulse_fails():
    time, wave = short_por_waves()
    ok, late, _ = unit_hold.logic_release(time, wave, VDD, PULSE_START, 400.2e-6)
    assert not ok
    assert late == pytest.approx(-60e-9, abs=2e-9)


def test_logic_release_with_the_supply_left_up_fails():
    time, wave = short_por_waves(collapsed=False)
    assert not unit_hold.logic_release(time, wave, VDD, PULSE_START, PULSE_END)[0]


def test_logic_release_without_a_rise_fails():
    time, wave = short_por_waves(release=2e-3)
    assert unit_hold.logic_release(time, wave, VDD, PULSE_START, PULSE_END) == (False, None, None)


def test_logic_release_without_the_reset_wave_fails():
    time, wave = short_por_waves()
    del wave["logic_rst_n"]
    with pytest.raises(xo.MeasurementError):
        unit_hold.logic_release(time, wave, VDD, PULSE_START, PULSE_END)
