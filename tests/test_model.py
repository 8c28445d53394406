import re
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import special

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import gatxo_model as gm  # noqa: E402
import model as bench  # noqa: E402
import xo  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

# deep weak inversion with no mobility or drain-induced terms, where the
# current is exponential in the gate and the drain
EXPONENTIAL = gm.Device(vt=1.0, slope=0.06, beta=1e-4, theta=0.0, sigma=0.0, m=1.2)

# the same, strong enough to carry the DAC current in weak inversion
WEAK = gm.Device(vt=1.0, slope=0.06, beta=2000.0, theta=0.0, sigma=0.0, m=1.2)

# the fit at tt, 25 C
TYPICAL = gm.Device(vt=0.2174, slope=0.05864, beta=4.006e-5, theta=0.0, sigma=0.0194, m=1.188)


def oscillator(device=TYPICAL, lsb=8.46e-9, shift=0.52, loss=25e3):
    return gm.Oscillator(device=device,
                         dac_current={code: code * lsb for code in range(1, 32)},
                         shift={code: shift for code in range(1, 32)},
                         loss=loss, coupling=0.98)


def test_coefficients_match_bessel_in_the_exponential_limit():
    for amplitude in (0.05, 0.3):
        x = 2 * amplitude / EXPONENTIAL.slope
        i0, i1 = gm.coefficients(EXPONENTIAL, -0.5, amplitude, drain_dc=5.0, drain_ratio=0.0)
        at_dc = EXPONENTIAL.current(-0.5, 5.0)
        assert i0 == pytest.approx(at_dc * special.i0(x), rel=1e-9)
        assert i1.real == pytest.approx(2 * at_dc * special.i1(x), rel=1e-9)
        assert abs(i1.imag) < 1e-9 * abs(i1)
        assert i1.real / i0 == pytest.approx(2 * special.i1(x) / special.i0(x), rel=1e-9)


def test_ratio_at_300mv_is_near_the_class_c_limit():
    x = 2 * 0.3 / EXPONENTIAL.slope
    _, i1 = gm.coefficients(EXPONENTIAL, -0.5, 0.3, drain_dc=5.0, drain_ratio=0.0)
    i0, _ = gm.coefficients(EXPONENTIAL, -0.5, 0.3, drain_dc=5.0, drain_ratio=0.0)
    assert 1.85 < i1.real / i0 < 2.0
    assert i1.real / i0 == pytest.approx(2 * special.i1(x) / special.i0(x), rel=1e-9)


def test_drain_clipping_against_the_exponential_drain_factor():
    gate_dc, amplitude, drain_dc, ratio = -0.5, 0.3, 0.40, -1.2
    i0, i1 = gm.coefficients(EXPONENTIAL, gate_dc, amplitude, drain_dc, ratio)
    k = EXPONENTIAL.slope
    scale = EXPONENTIAL.beta * k**2 * np.exp(2 * (gate_dc - EXPONENTIAL.vt) / k)
    x = 2 * amplitude / k
    clip = np.exp(-2 * EXPONENTIAL.m * drain_dc / k)
    y = x + 2 * EXPONENTIAL.m * abs(ratio) * amplitude / k
    assert i0 == pytest.approx(scale * (special.i0(x) - clip * special.i0(y)), rel=1e-9)
    assert i1.real == pytest.approx(2 * scale * (special.i1(x) - clip * special.i1(y)), rel=1e-9)
    unclipped, _ = gm.coefficients(EXPONENTIAL, gate_dc, amplitude, drain_dc, 0.0)
    assert i0 < 0.9 * unclipped


def test_low_drain_clips_the_core_and_lowers_the_amplitude():
    roomy = oscillator(shift=0.52)
    tight = oscillator(shift=0.15)
    _, i0_roomy, _, gm_roomy = roomy.operating(31, 0.3)
    _, i0_tight, _, gm_tight = tight.operating(31, 0.3)
    assert i0_roomy == pytest.approx(31 * 8.46e-9, rel=1e-5)
    assert i0_tight == pytest.approx(31 * 8.46e-9, rel=1e-5)
    # the drain trough lags the gate crest, so clipping turns in-phase drive into quadrature
    assert gm_tight.real < 0.9 * gm_roomy.real
    assert roomy.growth_rate(31, 0.3) > tight.growth_rate(31, 0.3) + 0.5
    assert tight.equilibrium(20) < roomy.equilibrium(20) - 0.02


def test_pierce_impedance_against_the_closed_form():
    gm_xin, c1, c2, c0 = 2e-6, 13e-12, 14e-12, 1.5e-12
    w = gm.OMEGA
    bare = gm.pierce_impedance(gm_xin, c1, c2, 0.0)
    assert bare.real == pytest.approx(-gm_xin / (w**2 * c1 * c2), rel=1e-9)
    shunted = gm.pierce_impedance(gm_xin, c1, c2, c0)
    expected = -gm_xin * c1 * c2 / ((gm_xin * c0)**2 + w**2 * (c1 * c2 + c0 * (c1 + c2))**2)
    assert shunted.real == pytest.approx(expected, rel=1e-9)
    assert gm.pierce_impedance(0.0, c1, c2, c0).real == pytest.approx(0.0, abs=1e-6)


def test_thermal_amplitude_of_the_crystal_mode():
    # sqrt(1.380649e-23 * 298.15 / 9436.3) / (2 pi 32768 * 13 pF)
    assert gm.thermal_amplitude(25.0) == pytest.approx(0.2468e-6, rel=1e-3)
    assert gm.LM == pytest.approx(9436.3, rel=1e-4)
    ratio = gm.thermal_amplitude(70.0) / gm.thermal_amplitude(0.0)
    assert ratio == pytest.approx(np.sqrt(343.15 / 273.15), rel=1e-9)


def test_small_signal_growth_against_the_envelope_time_constant():
    osc = oscillator(device=WEAK, lsb=8e-9)
    bias = 31 * 8e-9
    gm_xin = 0.98 * 2 * bias / WEAK.slope
    c = gm.C_LOAD
    rneg = gm_xin * c * c / ((gm_xin * gm.C0)**2 + gm.OMEGA**2 * (c * c + gm.C0 * 2 * c)**2)
    rate = (rneg - gm.RM - 25e3) / (2 * gm.LM)
    assert rate > 0
    assert osc.growth_rate(31, 1e-6) == pytest.approx(rate, rel=1e-3)
    assert osc.time_to(31, 1e-7, 1e-5) == pytest.approx(np.log(100) / rate, rel=1e-3)
    assert osc.evolve(31, 1e-7, 0.05) == pytest.approx(1e-7 * np.exp(rate * 0.05), rel=1e-3)


def test_equilibrium_falls_with_code_and_settles_where_growth_stops():
    osc = oscillator()
    high, low = osc.equilibrium(24), osc.equilibrium(16)
    assert high > low + 0.05
    assert osc.growth_rate(16, low * 0.95) > 0 > osc.growth_rate(16, low * 1.05)


def test_search_time_course():
    osc = oscillator()
    start = 0.25e-6
    result = gm.search(osc, start, trip=0.315, w_cycles=8192, min_code=12)
    assert not result.timed_out
    assert result.t_valid == pytest.approx(result.t_trip + 258 * gm.PERIOD, rel=1e-9)
    steps = 31 - result.code
    assert result.t_done == pytest.approx(result.t_valid + steps * 8192 * gm.PERIOD, rel=1e-9)
    assert osc.equilibrium(result.code) < 0.315 < osc.equilibrium(result.code + 2)
    assert result.steps[-1][2] < 0.315


def test_search_stops_at_min_code():
    osc = oscillator(lsb=14e-9)
    result = gm.search(osc, 0.25e-6, trip=0.1, w_cycles=8192, min_code=20)
    assert result.code == 20
    assert result.steps[-1][2] > 0.1


def test_search_times_out_when_the_trip_is_never_reached():
    osc = oscillator()
    result = gm.search(osc, 0.25e-6, trip=0.8, min_code=16)
    assert result.timed_out
    assert result.code == 16
    assert result.t_valid == pytest.approx(2**15 * gm.PERIOD)


def test_lowest_holding_code():
    osc = oscillator()
    lowest = gm.lowest_holding_code(osc, 0.25)
    assert osc.equilibrium(lowest) >= 0.25 > osc.equilibrium(lowest - 1)


def test_fit_recovers_a_known_device():
    vgs = np.arange(-0.2, 0.8, 0.005)
    sweeps = {vds: (vgs, TYPICAL.current(vgs, vds)) for vds in (0.025, 0.1, 0.4, 0.9)}
    device, rms = gm.fit_device(sweeps)
    assert rms < 0.1
    assert device.vt == pytest.approx(TYPICAL.vt, abs=2e-3)
    assert device.slope == pytest.approx(TYPICAL.slope, rel=1e-2)
    assert device.m == pytest.approx(TYPICAL.m, rel=1e-2)


def test_fit_needs_three_drain_voltages():
    vgs = np.arange(-0.2, 0.8, 0.005)
    with pytest.raises(gm.ModelError):
        gm.fit_device({vds: (vgs, TYPICAL.current(vgs, vds)) for vds in (0.1, 0.6)})


def test_sweep_file_reads(tmp_path):
    vgs = np.arange(-0.2, 0.8, 0.005)
    path = tmp_path / "sweep_0.6"
    np.savetxt(path, np.column_stack([vgs, TYPICAL.current(vgs, 0.6)]))
    read_vgs, read_ids = gm.read_sweep(path)
    assert read_vgs == pytest.approx(vgs)
    assert read_ids[-1] == pytest.approx(TYPICAL.current(0.795, 0.6), rel=1e-6)


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(gm.ModelError, match="no sweep file"):
        gm.read_sweep(tmp_path / "sweep_0.6")


@pytest.mark.parametrize("name", ["model_sweep_garbled.dat", "model_sweep_columns.dat",
                                  "model_sweep_off.dat"])
def test_garbled_sweep_file_fails(name):
    with pytest.raises(gm.ModelError):
        gm.read_sweep(CASES / name)


def test_operating_points_are_parsed():
    log = (CASES / "model_operating.log").read_text()
    points, coupling, c_load = bench.parse_operating(log)
    assert points[31] == pytest.approx((2.62161e-07, 0.263459, 0.802702))
    assert points[1][0] == pytest.approx(8.58307e-09)
    assert coupling == pytest.approx(0.9825142)
    assert c_load == pytest.approx(1.300276e-11)


def test_operating_points_with_a_missing_code_fail():
    log = (CASES / "model_operating.log").read_text()
    cut = "\n".join(line for line in log.splitlines() if not line.startswith("operating_point 17 "))
    with pytest.raises(xo.MeasurementError, match="17"):
        bench.parse_operating(cut)


def test_held_gate_netlist_needs_m1_once():
    text = "XM1 xout gate vss vss sg13_lv_nmos w=1u l=4u\n"
    assert "Lhold gate m1h" in bench.held_gate_netlist(text)
    with pytest.raises(xo.MeasurementError):
        bench.held_gate_netlist(text * 2)


def test_loss_table_is_parsed_in_drain_order_without_collapsed_points():
    drain, current, gate, loss = bench.parse_loss((CASES / "model_loss_ff.log").read_text())
    assert drain == pytest.approx([0.261241, 0.355981, 0.44168, 0.5292])
    assert current == pytest.approx([1.69342e-07, 1.67162e-07, 1.6544e-07, 1.63909e-07])
    assert gate == pytest.approx([0.0306374, 0.0774022, 0.124785, 0.172378])
    assert loss[0] < loss[-1] * 1.2


def test_loss_table_with_a_missing_line_fails():
    log = (CASES / "model_loss_ff.log").read_text()
    cut = "\n".join(line for line in log.splitlines() if not line.startswith("core_loss 0.1 "))
    with pytest.raises(xo.MeasurementError):
        bench.parse_loss(cut)


def test_loss_and_dac_current_follow_the_drain():
    drain = np.array([0.5, 1.0])
    osc = oscillator()
    osc.loss = (drain, np.array([30e3, 80e3]))
    assert osc.loss_at(0.75) == pytest.approx(55e3)
    assert osc.loss_at(0.2) == pytest.approx(30e3)
    osc.dac_drain = (drain, np.array([280e-9, 262e-9]))
    osc.drain_op = {code: 1.0 for code in range(1, 32)}
    assert osc.bias(20, 1.0) == pytest.approx(20 * 8.46e-9)
    assert osc.bias(20, 0.5) == pytest.approx(20 * 8.46e-9 * 280 / 262)
    _, i0, _, _ = osc.operating(20, 0.3)
    assert i0 > 20 * 8.46e-9 * 1.01


def test_shift_follows_the_gate_from_each_code_operating_point():
    osc = oscillator(shift=0.5)
    osc.shift_gate = (np.array([0.03, 0.17]), np.array([0.23, 0.36]))
    osc.gate_op = {code: 0.17 for code in range(1, 32)}
    osc.gate_op[20] = 0.10
    assert osc.shift_at(31, 0.17) == pytest.approx(0.5)
    assert osc.shift_at(31, 0.03) == pytest.approx(0.37)
    assert osc.shift_at(20, 0.03) == pytest.approx(0.5 - 0.065)
    gate_dc, _, _, _ = osc.operating(31, 0.3)
    roomy, _, _, _ = oscillator(shift=0.5).operating(31, 0.3)
    assert gate_dc > roomy


def test_search_with_hysteresis_ends_lower():
    osc = oscillator()
    plain = gm.search(osc, 0.25e-6, trip=0.315, w_cycles=8192, min_code=12)
    held = gm.search(osc, 0.25e-6, trip=0.315, w_cycles=8192, min_code=12, release=0.300)
    assert held.code <= plain.code
    assert held.steps[-1][2] < 0.300
    assert all(amplitude > 0.300 for _, _, amplitude in held.steps[1:-1])


def test_search_release_above_the_trip_fails():
    with pytest.raises(gm.ModelError, match="release"):
        gm.search(oscillator(), 0.25e-6, trip=0.315, release=0.320)


# square law from 0 V, where a cosine on a 0 V gate DC carries beta*A^2/4
SQUARE_VGS = np.linspace(-0.5, 1.0, 1501)
SQUARE_IDS = 1e-5 * np.maximum(SQUARE_VGS, 0.0)**2


def test_gate_dc_zero_amplitude_of_a_square_law_device():
    assert gm.gate_dc_zero_amplitude(SQUARE_VGS, SQUARE_IDS, 100e-9) == pytest.approx(0.200, rel=1e-2)
    assert gm.gate_dc_zero_amplitude(SQUARE_VGS, SQUARE_IDS, 400e-9) == pytest.approx(0.400, rel=1e-2)


def test_gate_dc_zero_amplitude_is_zero_for_a_device_on_at_0v():
    assert gm.gate_dc_zero_amplitude(SQUARE_VGS, SQUARE_IDS + 1e-6, 100e-9) == 0.0


@pytest.mark.parametrize("vgs, ids, current", [
    (SQUARE_VGS, SQUARE_IDS, 0.0),
    (SQUARE_VGS, SQUARE_IDS, 1e-3),
    (SQUARE_VGS[::-1], SQUARE_IDS, 100e-9),
    (SQUARE_VGS[:10], SQUARE_IDS[:10], 100e-9),
    (SQUARE_VGS, np.where(SQUARE_VGS > 0.5, np.nan, SQUARE_IDS), 100e-9),
])
def test_gate_dc_zero_amplitude_rejects_bad_input(vgs, ids, current):
    with pytest.raises(gm.ModelError):
        gm.gate_dc_zero_amplitude(vgs, ids, current)


def boosted(units=48, lsb=8.46e-9):
    osc = oscillator(lsb=lsb)
    osc.dac_current[gm.BOOST] = (31 + units) * lsb
    osc.shift[gm.BOOST] = osc.shift[31]
    return osc


def test_search_waits_for_the_trip_in_the_boost_state():
    plain = gm.search(oscillator(), 0.25e-6, trip=0.315, min_code=12)
    osc = boosted()
    fast = gm.search(osc, 0.25e-6, trip=0.315, min_code=12)
    assert fast.t_trip == pytest.approx(osc.time_to(gm.BOOST, 0.25e-6, 0.315), rel=1e-9)
    assert fast.t_trip < 0.9 * plain.t_trip
    assert fast.t_valid == pytest.approx(fast.t_trip + 258 * gm.PERIOD, rel=1e-9)
    # the first step after valid is to code 30, with the boost off
    assert fast.steps[1][1] == 30


def test_net_rneg_takes_off_the_loss():
    osc = boosted()
    assert osc.net_rneg(31) == pytest.approx(osc.small_signal_rneg(31) - 25e3, rel=1e-9)
    assert osc.net_rneg(gm.BOOST) > osc.net_rneg(31) > osc.net_rneg(20)


def test_m1_parameters_are_read_once():
    text = "* core\nXM1 xout gate vss vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u\n"
    assert bench.m1_parameters(text) == "w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u"
    assert "sg13_lv_nmos w=0.5u l=4u" in bench.sweep_deck("h", bench.m1_parameters(text))
    with pytest.raises(xo.MeasurementError):
        bench.m1_parameters(text * 2)
    with pytest.raises(xo.MeasurementError):
        bench.m1_parameters("XM1 xout gate vss vss sg13_lv_nmos l=4u\n")


RNEG_LOG = """transistor_drain boost 0.5312
transistor_rneg boost 4.51e+05
transistor_drain full 0.5288
transistor_rneg full 2.63e+05
transistor_drain full_detector_off 0.5287
transistor_rneg full_detector_off 2.645e+05
"""


def test_transistor_rneg_is_parsed_per_state():
    found = bench.parse_rneg(RNEG_LOG)
    assert found["boost"] == pytest.approx((0.5312, 4.51e5))
    assert found["full_detector_off"][1] - found["full"][1] == pytest.approx(1.5e3)


@pytest.mark.parametrize("log", [RNEG_LOG.replace("transistor_rneg full 2.63e+05\n", ""),
                                 RNEG_LOG.replace("4.51e+05", "nan-ish")])
def test_transistor_rneg_with_a_missing_or_garbled_state_fails(log):
    with pytest.raises(xo.MeasurementError):
        bench.parse_rneg(log)


def test_rneg_deck_states():
    boost = bench.rneg_deck("h", "n", 1.2, "boost", "pivrel=1e-3")
    assert "Xvalid valid 0 level v=0" in boost and "Xen det_en 0 level v=1.2" in boost
    assert "xcore.gate" not in boost.split(".nodeset")[1].splitlines()[0]
    off = bench.rneg_deck("h", "n", 1.2, "full_detector_off", "pivrel=1e-3", 0.3)
    assert "Xvalid valid 0 level v=1.2" in off and "Xen det_en 0 level v=0" in off
    assert "v(xdut.xcore.gate)=0.3000" in off


REST_LOG = """bias_now = 1.0e-04
transistor_drain full 0.5301
transistor_rneg full 2.63e+05
"""


def test_rneg_run_at_rest_is_taken():
    assert bench.rneg_at_rest(REST_LOG, "full") == pytest.approx((0.5301, 2.63e5))


@pytest.mark.parametrize("log", [REST_LOG + "Note: Transient op started\n",
                                 REST_LOG.replace("0.5301", "0.1013"),
                                 REST_LOG.replace("1.0e-04", "-8.0e-03"),
                                 REST_LOG.replace("bias_now = 1.0e-04\n", "")])
def test_rneg_run_away_from_rest_fails(log):
    with pytest.raises(xo.MeasurementError):
        bench.rneg_at_rest(log, "full")


def test_operating_points_need_a_boost_above_full_code():
    log = (CASES / "model_operating.log").read_text()
    cut = "\n".join(line for line in log.splitlines() if not line.startswith("operating_boost "))
    with pytest.raises(xo.MeasurementError, match="boost"):
        bench.parse_operating(cut)
    weak = re.sub(r"^operating_boost \S+", "operating_boost 1e-07", log, flags=re.M)
    with pytest.raises(xo.MeasurementError, match="boost"):
        bench.parse_operating(weak)


def test_corner_model_pickles_under_an_importable_module(monkeypatch):
    """A copy of the bench that runs under another name (the model bench runs as __main__)
    still builds the class of the module model, which the other benches can unpickle."""
    import pickle
    import runpy

    import shared
    copy = runpy.run_path(str(Path(bench.__file__)), run_name="model_bench_copy")
    monkeypatch.setattr(bench.CornerModel, "__init__", lambda self, environment: setattr(self, "seen", environment))
    monkeypatch.setattr(shared, "once", lambda name, arguments, compute, environment: compute())
    built = copy["corner_model"]({"SIGNOFF_CORNER": "tt"})
    assert type(built).__module__ == "model"
    assert pickle.loads(pickle.dumps(built)).seen == {"SIGNOFF_CORNER": "tt"}
