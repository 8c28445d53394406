import numpy as np
import pytest

import biasloop
import xo


def two_pole(gain, first, second, frequency):
    s = 1j * frequency
    return -gain / ((1 + s / first) * (1 + s / second))


def integrator(unity, pole, frequency, zero=None):
    s = 1j * frequency
    numerator = unity * (1 + s / zero) if zero else unity
    return -numerator / (s * (1 + s / pole))


def test_margin_of_a_two_pole_loop():
    frequency = np.logspace(0, 6, 600)
    loop = two_pole(1000.0, 10.0, 1e4, frequency)
    margin, crossing = biasloop.phase_margin(frequency, loop)
    # |T| = 1 near 7.86 kHz, where the two poles give 128.1 deg of lag
    assert crossing == pytest.approx(7862, rel=0.02)
    assert margin == pytest.approx(51.9, abs=0.5)


def test_margin_of_an_integrator_with_a_pole():
    frequency = np.logspace(-2, 6, 321)
    loop = integrator(2000.0 / 3, 1000.0, frequency)
    margin, crossing = biasloop.phase_margin(frequency, loop)
    # crossing at 1000 / sqrt(3) Hz, where the pole adds 30 deg to the integrator's 90
    assert crossing == pytest.approx(577.35, rel=0.01)
    assert margin == pytest.approx(60.0, abs=0.5)


def test_margin_of_a_proportional_integral_loop():
    frequency = np.logspace(-2, 6, 321)
    loop = integrator(100.0, 1e4, frequency, zero=100.0)
    margin, crossing = biasloop.phase_margin(frequency, loop)
    # crossing at 1 kHz, 90 deg of lag less 84.3 from the zero plus 5.7 from the pole
    assert crossing == pytest.approx(1000, rel=0.01)
    assert margin == pytest.approx(168.6, abs=0.5)


def test_more_separated_poles_give_more_margin_in_either_order():
    frequency = np.logspace(0, 6, 600)
    close, _ = biasloop.phase_margin(frequency, two_pole(1000.0, 10.0, 1e4, frequency))
    apart, _ = biasloop.phase_margin(frequency, two_pole(1000.0, 10.0, 1e5, frequency))
    assert apart > close + 20
    assert xo.worst([apart, close], "min") == close
    assert xo.worst([close, apart], "min") == close


def test_smallest_margin_over_several_crossings():
    frequency = np.logspace(-2, 6, 321)
    s = 1j * frequency
    # a narrow resonance at 5 kHz lifts the gain through unity twice more, where the lag is near 180 deg
    bump = (s / 1e5) / (1 + s / 1e5 + (s / 5e3) ** 2)
    loop = integrator(2000.0 / 3, 1000.0, frequency) * (1 + 60 * bump)
    margin, crossing = biasloop.phase_margin(frequency, loop)
    assert crossing == pytest.approx(5e3, rel=0.1)
    assert margin < 0


@pytest.mark.parametrize("pole", [1e-3, 0.01, 0.1, 10.0])
def test_feedback_sign_wherever_the_lowest_pole_lies(pole):
    frequency = np.logspace(-2, 6, 321)
    for loop in (two_pole(1e4, pole, 1e5, frequency), integrator(100.0, pole, frequency)):
        biasloop.phase_margin(frequency, loop)
        with pytest.raises(xo.MeasurementError, match="not negative feedback"):
            biasloop.phase_margin(frequency, -loop)


def test_positive_feedback_is_refused():
    frequency = np.logspace(0, 6, 600)
    with pytest.raises(xo.MeasurementError):
        biasloop.phase_margin(frequency, -two_pole(1000.0, 10.0, 1e4, frequency))


def test_positive_feedback_integrator_is_refused():
    frequency = np.logspace(-2, 6, 321)
    with pytest.raises(xo.MeasurementError, match="not negative feedback"):
        biasloop.phase_margin(frequency, -integrator(2000.0 / 3, 1000.0, frequency))


def test_loop_without_gain_is_refused():
    frequency = np.logspace(0, 6, 600)
    with pytest.raises(xo.MeasurementError):
        biasloop.phase_margin(frequency, two_pole(0.5, 10.0, 1e4, frequency))


def test_loop_that_stays_above_unity_is_refused():
    frequency = np.logspace(-2, 2, 161)
    with pytest.raises(xo.MeasurementError, match="never falls"):
        biasloop.phase_margin(frequency, integrator(2000.0 / 3, 1000.0, frequency))


def test_garbled_sweeps_are_refused():
    frequency = np.logspace(-2, 6, 321)
    loop = integrator(2000.0 / 3, 1000.0, frequency)
    holed = loop.copy()
    holed[100] = np.nan
    for bad_frequency, bad_loop in [(frequency, holed), (frequency[:-1], loop), (frequency[::-1], loop),
                                    (frequency[:0], loop[:0]), (frequency - 1, loop)]:
        with pytest.raises(xo.MeasurementError):
            biasloop.phase_margin(bad_frequency, bad_loop)


def test_operating_point_and_nodeset(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("xout = 9.6e-01\nxdut.xcore.gate = 2.97e-01\nl.xdut.xcore.lbreak#branch = 1.1e-13\n")
    values = biasloop.read_operating_point(path)
    assert values["xout"] == pytest.approx(0.96)
    assert biasloop.nodeset(values).splitlines() == [".nodeset v(xout)=0.96", ".nodeset v(xdut.xcore.gate)=0.297"]
    path.write_text("xout = 9.6e-01\nxdut.xcore.gate = nan-ish\n")
    with pytest.raises(xo.MeasurementError):
        biasloop.read_operating_point(path)
    path.write_text("")
    with pytest.raises(xo.MeasurementError):
        biasloop.read_operating_point(path)
    with pytest.raises(xo.MeasurementError):
        biasloop.read_operating_point(tmp_path / "missing.txt")


def test_rest_state_needs_a_dc_solution():
    values = {"xdut.xcore.gate": 0.297, "xdut.xcore.m1g": 0.297}
    biasloop.rest_state("Note: Dynamic gmin stepping completed\n", values, 19)
    with pytest.raises(xo.MeasurementError, match="transient"):
        biasloop.rest_state("Note: Transient op started\nNote: Transient op finished successfully\n", values, 19)
    with pytest.raises(xo.MeasurementError, match="inductor"):
        biasloop.rest_state("", {"xdut.xcore.gate": 0.0154, "xdut.xcore.m1g": 0.0025}, 19)
    with pytest.raises(xo.MeasurementError, match="missing"):
        biasloop.rest_state("", {"xdut.xcore.gate": 0.297}, 19)


def test_broken_netlist_needs_m1_once():
    text = ".subckt gatxo_core a\nXM1 xout gate vss vss sg13_lv_nmos w=1u l=4u\n.ends\n"
    assert "xm1 xout m1g vss vss" in biasloop.broken_netlist(text).lower()
    extracted = text.replace("XM1", "X0")
    assert "x0 xout m1g vss vss" in biasloop.broken_netlist(extracted, "x0").lower()
    with pytest.raises(xo.MeasurementError):
        biasloop.broken_netlist(text.replace("XM1", "XM2"))


def fake_runs(monkeypatch, outcomes):
    """Each run writes the op of its outcome, or fails like a diverged Newton when it is None."""
    decks = []

    def run(text, folder, name):
        decks.append(text)
        outcome = outcomes[len(decks) - 1]
        if outcome is None:
            raise xo.MeasurementError("ngspice failed: Transient op failed, timestep too small")
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "op.txt").write_text(outcome[1])
        return outcome[0]
    monkeypatch.setattr(xo, "run_ngspice", run)
    return decks


def test_first_solution_falls_back_to_the_next_seed(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, [None, ("", "xdut.xcore.gate = 0.25\nxdut.xcore.m1g = 0.25\n")])
    values = biasloop.first_solution(lambda seed: f"deck {seed}", ["above", ""], tmp_path, "op",
                                     biasloop.broken_state(25))
    assert values["xdut.xcore.gate"] == pytest.approx(0.25)
    assert decks == ["deck above", "deck "]


def test_first_solution_keeps_the_first_accepted_seed(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, [("", "xdut.xcore.gate = 0.25\nxdut.xcore.m1g = 0.25\n"),
                                    ("", "xdut.xcore.gate = 0.30\nxdut.xcore.m1g = 0.30\n")])
    values = biasloop.first_solution(lambda seed: seed, ["above", ""], tmp_path, "op", biasloop.broken_state(25))
    assert values["xdut.xcore.gate"] == pytest.approx(0.25)
    assert len(decks) == 1


def test_first_solution_refuses_a_transient_op_at_every_seed(monkeypatch, tmp_path):
    fallback = ("Note: Transient op started\n", "xdut.xcore.gate = 0.25\nxdut.xcore.m1g = 0.25\n")
    fake_runs(monkeypatch, [fallback, None])
    with pytest.raises(xo.MeasurementError, match="seed 0: .*transient.*seed 1"):
        biasloop.first_solution(lambda seed: seed, ["above", ""], tmp_path, "op", biasloop.broken_state(25))
