import numpy as np
import pytest

import xo

PERIOD = xo.PERIOD


def sine(amplitude, cycles=20, points=400, growth=0.0, offset=0.6):
    time = np.arange(cycles * points + 1) * PERIOD / points
    envelope = amplitude + growth * time / (cycles * PERIOD)
    return time, offset + envelope * np.sin(2 * np.pi * time / PERIOD)


def test_cycle_amplitude_of_a_known_sine():
    time, value = sine(0.25)
    amplitudes = xo.cycle_amplitudes(time, value, 0.2 * PERIOD, 10)
    assert amplitudes == pytest.approx(0.25, rel=1e-3)


def test_envelope_change_sign_and_size():
    time, value = sine(0.25, cycles=22, growth=1.1e-3)
    change, mean = xo.envelope_change(time, value, 0.2 * PERIOD, 20)
    assert change == pytest.approx(1e-3, rel=0.05)
    assert mean == pytest.approx(0.2505, rel=1e-3)
    time, value = sine(0.4, cycles=22, growth=-2.2e-3)
    change, _ = xo.envelope_change(time, value, 0.2 * PERIOD, 20)
    assert change == pytest.approx(-2e-3, rel=0.05)


def test_window_outside_the_run_fails():
    time, value = sine(0.25, cycles=5)
    with pytest.raises(xo.MeasurementError):
        xo.cycle_amplitudes(time, value, 0.0, 6)


def test_fundamental_to_dc_of_a_half_wave_rectified_sine():
    time = np.arange(40000 + 1) * PERIOD / 4000
    current = np.maximum(np.sin(2 * np.pi * time / PERIOD), 0.0) * 1e-6
    ratio = xo.fundamental_to_dc(time, current, 0.0, 10)
    assert ratio == pytest.approx(np.pi / 2, rel=1e-3)


def test_fundamental_to_dc_rejects_negative_mean():
    time, value = sine(0.1, offset=-0.2)
    with pytest.raises(xo.MeasurementError):
        xo.fundamental_to_dc(time, value, 0.0, 10)


def test_average_of_a_ramp():
    time = np.linspace(0, 1, 101)
    assert xo.average(time, 2 * time, 0.25, 0.75) == pytest.approx(1.0)
    with pytest.raises(xo.MeasurementError):
        xo.average(time, time, 0.5, 1.5)


def square(duty, cycles=12, points=1000):
    time = np.arange(cycles * points + 1) * PERIOD / points
    phase = (time / PERIOD) % 1.0
    value = np.where(phase < duty, 1.2, 0.0)
    return time, value


def test_duty_of_known_squares():
    for duty in (0.3, 0.55):
        time, value = square(duty)
        mean, low, high = xo.duty_cycle(time, value, 0.6, 0.5 * PERIOD)
        assert mean == pytest.approx(100 * duty, abs=0.2)
        assert low <= mean <= high


def test_duty_is_not_its_complement():
    time, value = square(0.3)
    mean, _, _ = xo.duty_cycle(time, 1.2 - value, 0.6, 0.5 * PERIOD)
    assert mean == pytest.approx(70, abs=0.2)


def test_duty_needs_edges():
    time = np.linspace(0, 10 * PERIOD, 1000)
    with pytest.raises(xo.MeasurementError):
        xo.duty_cycle(time, np.zeros_like(time), 0.6, 0.0)


def test_highest_true_finds_the_edge():
    for edge in (12, 17, 31):
        assert xo.highest_true(lambda code: code <= edge, 12, 31) == edge
    assert xo.highest_true(lambda code: False, 12, 31) is None


def test_worst_in_both_orders():
    assert xo.worst([3.0, 1.0], "min") == 1.0
    assert xo.worst([1.0, 3.0], "min") == 1.0
    assert xo.worst([3.0, 1.0], "max") == 3.0
    assert xo.worst([1.0, 3.0], "max") == 3.0
    with pytest.raises(xo.MeasurementError):
        xo.worst([], "max")


def test_read_wrdata(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text(" 0.0 1.0 2.0\n 1e-6 1.5 2.5\n")
    time, columns = xo.read_wrdata(good, ["a", "b"])
    assert columns["b"][1] == 2.5
    with pytest.raises(xo.MeasurementError):
        xo.read_wrdata(good, ["a"])
    with pytest.raises(xo.MeasurementError):
        xo.read_wrdata(tmp_path / "missing.dat", ["a", "b"])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0.0 1.0 x\n")
    with pytest.raises(xo.MeasurementError):
        xo.read_wrdata(garbled, ["a", "b"])


def test_measured_reads_the_last_value():
    log = "iavg = 1.5e-07\nother = 3\niavg = 1.6e-07 at 3\n"
    assert xo.measured(log, "iavg") == pytest.approx(1.6e-7)
    with pytest.raises(xo.MeasurementError):
        xo.measured(log, "missing")
    with pytest.raises(xo.MeasurementError):
        xo.measured("iavg = failed\n", "iavg")


def test_envelope_is_flat_off_the_nominal_frequency():
    points = 400
    time = np.arange(105 * points + 1) * PERIOD / points
    value = 0.6 + 0.3 * np.sin(2 * np.pi * 32772.0 * time + 0.4)
    change, mean = xo.envelope_change(time, value, 0.0, 100)
    assert abs(change) < 1e-6
    assert mean == pytest.approx(0.3, rel=1e-3)


def test_stalled_step_is_reported(monkeypatch, tmp_path):
    class Done:
        returncode = 0
        stdout = 'doAnalyses: TRAN:  Timestep too small; time = 0.0017, timestep = 1.5e-19: trouble with node "vdd"\n'
        stderr = ""

    monkeypatch.setattr(xo.subprocess, "run", lambda *args, **kwargs: Done())
    with pytest.raises(xo.MeasurementError, match="Timestep too small"):
        xo.run_ngspice("title\n.end\n", tmp_path, "run")


SCHEMATIC = """.subckt cell a b vss
* core device
XM1 a g vss vss sg13_lv_nmos w=1u l=4u
XM2 b g vss vss sg13_lv_nmos w=1u
+ l=4u
.ends cell
"""

EXTRACTED = """.subckt cell a b vss
X0 b g vss vss sg13_lv_nmos ad=0.34p w=1u l=4u
X7 a g vss vss sg13_lv_nmos
+ ad=0.34p w=1u l=4u
C1 a vss 1f
.ends
"""


def test_device_probe_keeps_a_schematic_name(tmp_path):
    schematic = tmp_path / "cell.spice"
    schematic.write_text(SCHEMATIC)
    assert xo.device_probe(schematic, schematic, "cell", "XM1", "xdut.x1") == \
        "@n.xdut.x1.xm1.nsg13_lv_nmos[ids]"


def test_device_probe_finds_an_extracted_device_by_its_terminals(tmp_path):
    schematic = tmp_path / "cell.spice"
    schematic.write_text(SCHEMATIC)
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(EXTRACTED)
    assert xo.device_probe(extracted, schematic, "cell", "xm1", "xdut.x1") == \
        "@n.xdut.x1.x7.nsg13_lv_nmos[ids]"
    assert xo.device_probe(extracted, schematic, "cell", "xm2", "xdut.x1", "gm") == \
        "@n.xdut.x1.x0.nsg13_lv_nmos[gm]"


def test_device_probe_finds_a_device_with_drain_and_source_swapped(tmp_path):
    schematic = tmp_path / "cell.spice"
    schematic.write_text(SCHEMATIC)
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(EXTRACTED.replace("X7 a g vss vss", "X7 vss g a vss"))
    assert xo.device_probe(extracted, schematic, "cell", "xm1", "xdut.x1") == \
        "@n.xdut.x1.x7.nsg13_lv_nmos[ids]"


def test_device_probe_refuses_an_ambiguous_or_missing_device(tmp_path):
    schematic = tmp_path / "cell.spice"
    schematic.write_text(SCHEMATIC)
    twice = tmp_path / "twice.spice"
    twice.write_text(EXTRACTED.replace("X0 b g", "X0 a g"))
    with pytest.raises(xo.MeasurementError):
        xo.device_probe(twice, schematic, "cell", "xm1", "xdut.x1")
    with pytest.raises(xo.MeasurementError):
        xo.device_probe(schematic, schematic, "cell", "xm9", "xdut.x1")
    with pytest.raises(xo.MeasurementError):
        xo.device_probe(schematic, schematic, "other", "xm1", "xdut.x1")
    with pytest.raises(xo.MeasurementError):
        xo.device_probe(tmp_path / "missing.spice", schematic, "cell", "xm1", "xdut.x1")


def drifting_drain(cycles, tau_cycles, step, points=200):
    time = np.arange(cycles * points + 1) * PERIOD / points
    level = 0.53 - step * np.exp(-time / (tau_cycles * PERIOD))
    return time, level + 0.4 * np.sin(2 * np.pi * time / PERIOD)


def test_settled_cycle_of_an_exponential_approach():
    # 0.2 V decaying over 20 cycles is within 5 mV after 20 * ln(40) = 73.8 cycles
    time, value = drifting_drain(200, 20, 0.2)
    assert xo.settled_cycle(time, value, 100 * PERIOD, 100, 5e-3) == 74


def test_settled_cycle_of_a_rising_and_a_falling_drain():
    time, value = drifting_drain(200, 40, -0.2)
    rising = xo.settled_cycle(time, value, 100 * PERIOD, 100, 5e-3)
    time, value = drifting_drain(200, 40, 0.2)
    falling = xo.settled_cycle(time, value, 100 * PERIOD, 100, 5e-3)
    # still moving in the window: the last tenth sits 1.6 mV off the end, so 40 * ln(0.2 / 6.6 mV)
    assert rising == falling
    assert 135 <= rising <= 138


def test_settled_cycle_of_a_drain_at_rest_is_zero():
    time, value = drifting_drain(200, 20, 0.0)
    assert xo.settled_cycle(time, value, 100 * PERIOD, 100, 5e-3) == 0


def test_settled_cycle_outside_the_run_fails():
    time, value = drifting_drain(150, 20, 0.2)
    with pytest.raises(xo.MeasurementError):
        xo.settled_cycle(time, value, 100 * PERIOD, 100, 5e-3)


def test_extremes_of_a_known_sine():
    time, value = sine(0.4, offset=0.53)
    trough, crest = xo.extremes(time, value, 2 * PERIOD, 10)
    assert trough == pytest.approx(0.13, abs=1e-4)
    assert crest == pytest.approx(0.93, abs=1e-4)


def test_extremes_see_a_dip_only_inside_the_window():
    time, value = sine(0.2, offset=0.53)
    value = np.where((time > 3.5 * PERIOD) & (time < 3.6 * PERIOD), 0.01, value)
    assert xo.extremes(time, value, 2 * PERIOD, 5)[0] == pytest.approx(0.01)
    assert xo.extremes(time, value, 5 * PERIOD, 5)[0] == pytest.approx(0.33, abs=1e-4)


def test_extremes_outside_the_run_fail():
    time, value = sine(0.2, cycles=5)
    with pytest.raises(xo.MeasurementError):
        xo.extremes(time, value, 2 * PERIOD, 4)


def test_stall_note_goes_to_the_given_channel(monkeypatch, tmp_path, capsys):
    calls = []

    def run_ngspice(text, folder, name):
        calls.append(text)
        if len(calls) == 1:
            raise xo.MeasurementError("ngspice failed: doAnalyses: TRAN:  Timestep too small; time = 2.9e-3")
        return "log"

    monkeypatch.setattr(xo, "run_ngspice", run_ngspice)
    notes = []
    assert xo.run_stepped(lambda points: f"deck {points}", [256, 512], tmp_path, "run", say=notes.append) == "log"
    assert calls == ["deck 256", "deck 512"]
    assert len(notes) == 1 and "stalled at 256" in notes[0]
    assert capsys.readouterr().out == ""
