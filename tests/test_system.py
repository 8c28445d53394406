import numpy as np
import pytest

import system
import xo

VDD = 1.2


def square(time, period, delay=0.0, stretch_at=None, stretch=0.0):
    """A 0/VDD clock with a finite edge; one period from stretch_at on is longer by stretch."""
    phase = (time - delay) / period
    if stretch_at is not None:
        late = time > stretch_at
        phase[late] = (time[late] - delay - stretch) / period
        between = (time > stretch_at) & (time < stretch_at + stretch)
        phase[between] = (stretch_at - delay) / period
    return VDD * (np.mod(phase, 1.0) < 0.5)


def latch_waves(time, source, latch):
    wave = {name: np.zeros_like(time) for pair in system.LATCHES for name in pair}
    wave[system.LATCHES[0][0]] = source
    wave[system.LATCHES[0][1]] = latch
    return wave


def step(time, at, high_before=False):
    value = np.where(time < at, VDD if high_before else 0.0, 0.0 if high_before else VDD)
    return value.astype(float)


def test_latch_following_its_input():
    time = np.linspace(0, 10e-6, 1001)
    source = step(time, 4e-6)
    latch = step(time, 4.05e-6)
    assert system.latch_jumps(time, latch_waves(time, source, latch), VDD, 0.0) == []


def test_latch_rising_against_a_low_input():
    time = np.linspace(0, 10e-6, 1001)
    jumps = system.latch_jumps(time, latch_waves(time, np.zeros_like(time), step(time, 5e-6)), VDD, 0.0)
    assert len(jumps) == 1
    assert "code4 rose at 0.0050 ms" in jumps[0]


def test_latch_falling_against_a_high_input():
    time = np.linspace(0, 10e-6, 1001)
    source = np.full_like(time, VDD)
    jumps = system.latch_jumps(time, latch_waves(time, source, step(time, 5e-6, high_before=True)), VDD, 0.0)
    assert len(jumps) == 1
    assert "fell" in jumps[0]


def test_latch_edges_before_the_ramp_are_not_judged():
    time = np.linspace(0, 10e-6, 1001)
    wave = latch_waves(time, np.zeros_like(time), step(time, 2e-6))
    assert system.latch_jumps(time, wave, VDD, 3e-6) == []
    assert len(system.latch_jumps(time, wave, VDD, 1e-6)) == 1


def test_latch_check_needs_every_latch():
    time = np.linspace(0, 10e-6, 11)
    wave = latch_waves(time, np.zeros_like(time), np.zeros_like(time))
    del wave["done_in"]
    with pytest.raises(xo.MeasurementError, match="done_in"):
        system.latch_jumps(time, wave, VDD, 0.0)


def test_period_disturbance_of_a_stretched_period():
    period = xo.PERIOD
    time = np.linspace(0, 40 * period, 40 * 2000 + 1)
    clock = square(time, period, delay=0.1 * period, stretch_at=20.3 * period, stretch=1e-6)
    change = system.period_disturbance(time, clock, VDD, 20.2 * period, 15, 8)
    assert change == pytest.approx(1e-6, rel=0.02)


def test_period_disturbance_sign_of_a_shortened_period():
    period = xo.PERIOD
    time = np.linspace(0, 40 * period, 40 * 2000 + 1)
    clock = square(time, period, delay=0.1 * period, stretch_at=20.3 * period, stretch=-0.5e-6)
    change = system.period_disturbance(time, clock, VDD, 20.2 * period, 15, 8)
    assert change == pytest.approx(-0.5e-6, rel=0.05)


def test_period_disturbance_of_a_clean_clock_is_small():
    period = xo.PERIOD
    time = np.linspace(0, 40 * period, 40 * 2000 + 1)
    clock = square(time, period, delay=0.1 * period)
    assert abs(system.period_disturbance(time, clock, VDD, 20.2 * period, 15, 8)) < 0.05e-6


def test_period_disturbance_needs_edges_on_both_sides():
    period = xo.PERIOD
    time = np.linspace(0, 30 * period, 30 * 2000 + 1)
    clock = square(time, period, delay=0.1 * period)
    with pytest.raises(xo.MeasurementError, match="edges"):
        system.period_disturbance(time, clock, VDD, 25.2 * period, 15, 8)


def test_code_series_reads_the_bits():
    wave = {f"code{bit}": np.array([VDD if (19 >> bit) & 1 else 0.0, VDD if (20 >> bit) & 1 else 0.0,
                                    0.4 * VDD]) for bit in range(5)}
    assert list(system.code_series(wave, VDD)) == [19, 20, 0]


def run_control(tmp_path, name, rise_a, rise_b):
    import subprocess
    lines = system.control([("a", 3e-3), ("b", 3e-3)], 0.5e-3, 1e-5, 0.9)
    deck = tmp_path / f"{name}.sp"
    deck.write_text(f"""control test
Va a 0 pwl(0 0 {rise_a} 0 {rise_a + 1e-5} 1)
Vb b 0 pwl(0 0 {rise_b} 0 {rise_b + 1e-5} 1)
Ra a 0 1k
Rb b 0 1k
.control
{lines}
let tfinal = time[length(time) - 1]
echo "final_s = $&tfinal"
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    return xo.measured(result.stdout, "planned_end_s"), xo.measured(result.stdout, "final_s")


@pytest.mark.parametrize("rise_a, rise_b, planned", [
    (1e-3, 2e-3, 2.5e-3),   # both rise: the tail after b
    (1e-3, 9.0, 4.0e-3),    # b never rises: its window after a
    (9.0, 9.0, 3.0e-3),     # a never rises: its own window
])
def test_control_ends_where_planned(tmp_path, rise_a, rise_b, planned):
    planned_end, final = run_control(tmp_path, "stages", rise_a, rise_b)
    assert planned_end == pytest.approx(planned, abs=2e-5)
    assert final >= planned_end
