"""Model bench: device sweeps and operating points at the corner, the fit, the search and one transistor check."""

import dataclasses
import os
import re
import sys
from pathlib import Path

import numpy as np

import preload
import shared
import xo

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import gatxo_model as gm  # noqa: E402

DRAIN_VOLTAGES = ["0.025", "0.05", "0.1", "0.2", "0.4", "0.6", "0.9"]
# the drain target, where the class-C gate DC limit is read off the sweep
ZERO_DRAIN = "0.53"
DRIVE_GATE = 0.300
# xin's dc settled within two cycles of the kick and the drain within about 20 (tt)
DRIVE_SETTLE_CYCLES = 40
DRIVE_MEASURE_CYCLES = 20
DRIVE_POINTS_PER_CYCLE = [250, 330, 450]




def m1_parameters(text, name="xm1"):
    """Instance parameters of M1 in a netlist, by its name there, so that the sweeps take the
    core's own device."""
    found = re.findall(rf"^{re.escape(name)} xout gate vss vss sg13_lv_nmos[ \t]+(.*\S)[ \t]*$", text, re.M | re.I)
    if len(found) != 1:
        raise xo.MeasurementError(f"M1 of gatxo_core found {len(found)} times in the netlist, once expected")
    if not re.search(r"\bw=\S+", found[0]) or not re.search(r"\bl=\S+", found[0]):
        raise xo.MeasurementError(f"M1 has no width or length in '{found[0]}'")
    return found[0]


def sweep_deck(header, parameters):
    drains = " ".join(DRAIN_VOLTAGES + [ZERO_DRAIN])
    return f"""GATXO core transistor sweeps
.include {header}
Vd d 0 0.6
Vg g 0 0
XM1 d g 0 0 sg13_lv_nmos {parameters}
.options num_threads=1 gmin=1e-15
.control
set wr_singlescale
foreach vds {drains}
  alter vd dc = $vds
  dc vg -0.2 0.8 0.005
  wrdata sweep_$vds -i(vd)
end
.endc
.end
"""


def operating_deck(header, netlist):
    return f"""GATXO operating point at every code
.include {header}
.include {netlist}
.include {ROOT}/spice/gatxo.spice
.include {ROOT}/benches/parts.spice

Vdd vdd_src 0 {{vdd}}
Rdd vdd_src vdd 10
Cdd vdd 0 2p
Xref vref 0 reference v={{vref}}
Xiref iref 0 isink i={{iref}}
.param b4=1 b3=1 b2=1 b1=1 b0=1 boost=0
Xc4 code4 0 level v={{b4*vdd}}
Xc3 code3 0 level v={{b3*vdd}}
Xc2 code2 0 level v={{b2*vdd}}
Xc1 code1 0 level v={{b1*vdd}}
Xc0 code0 0 level v={{b0*vdd}}
Xen det_en 0 level v=0
Xvalid valid 0 level v={{(1-boost)*vdd}}
Xdut vdd 0 xin xout vref iref clk_out det det_en code4 code3 code2 code1 code0 valid gatxo
Cclk clk_out 0 100f
Cdet det 0 5f
Xpins xin xout 0 pins
Xxtal xin xout xtal
Iprobe 0 xin dc 0 ac 1n

* a second set of pins, to read the load capacitance at the corner
Vload load 0 dc 0 ac 1
Xload load load_b 0 pins
Vload_b load_b 0 dc 0

.options num_threads=1
.control
let k = 31
while k >= 1
  let bit4 = floor(k / 16)
  let bit3 = floor(k / 8) - 2 * floor(k / 16)
  let bit2 = floor(k / 4) - 2 * floor(k / 8)
  let bit1 = floor(k / 2) - 2 * floor(k / 4)
  let bit0 = k - 2 * floor(k / 2)
  alterparam b4 = $&bit4
  alterparam b3 = $&bit3
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0
  reset
  op
  let ids_now = {preload.m1_probe(netlist)}
  let gate_now = v(xdut.xcore.gate)
  let drain_now = v(xout)
  echo "operating_point $&k $&ids_now $&gate_now $&drain_now"
  let k = k - 1
end
ac lin 1 32768 32768
let coupling = mag(v(xdut.xcore.gate) / v(xin))
let c_load = abs(imag(i(vload))) / (2 * pi * 32768)
print coupling c_load

* full code with the boost, the state until valid rises
alterparam b4 = 1
alterparam b3 = 1
alterparam b2 = 1
alterparam b1 = 1
alterparam b0 = 1
alterparam boost = 1
reset
op
let ids_now = {preload.m1_probe(netlist)}
let gate_now = v(xdut.xcore.gate)
let drain_now = v(xout)
echo "operating_boost $&ids_now $&gate_now $&drain_now"
.endc
.end
"""




LOSS_DROPS = [0.0, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4]
LOSS_LOWEST_DRAIN = 0.2


def loss_deck(header, netlist, vdd, m1_current):
    """Loss, drain, gate node and DAC current at full code with M1's gate held at a DC level.

    A large inductor and capacitor keep M1 biased but give it no signal, so
    the real part of the impedance across the pins is the loss that the core
    adds to the motional arm. The drop raises M1's gate over the gate node,
    which lowers the gate node and the drain as the class-C gate drop will,
    and shows how the level shift behaves there.
    """
    drops = " ".join(str(drop) for drop in LOSS_DROPS)
    return f"""GATXO loss of the core at full code
.include {header}
.include {netlist}
.include {ROOT}/spice/gatxo.spice
.include {ROOT}/benches/parts.spice

.param drop=0
Vdd vdd_src 0 {{vdd}}
Rdd vdd_src vdd 10
Cdd vdd 0 2p
Xref vref 0 reference v={{vref}}
Xiref iref 0 isink i={{iref}}
{preload.code_levels(31, vdd)}
Xen det_en 0 level v=0
Xvalid valid 0 level v={{vdd}}
Xdut vdd 0 xin xout vref iref clk_out det det_en code4 code3 code2 code1 code0 valid gatxo
Cclk clk_out 0 100f
Cdet det 0 5f
Xpins xin xout 0 pins
C0 xin xout 1.5p
Iprobe xin xout dc 0 ac 1

.options num_threads=1
.control
foreach drop {drops}
  alterparam drop = $drop
  reset
  op
  let drain_now = v(xout)
  let ids_now = {m1_current}
  let gate_now = v(xdut.xcore.gate)
  echo "core_drain $drop $&drain_now $&ids_now $&gate_now"
  ac lin 1 32768 32768
  let loss_now = real(v(xout) - v(xin))
  echo "core_loss $drop $&loss_now"
end
.endc
.end
"""


# transistor Rneg of the whole circuit as the negres bench takes it, in the states that the
# model compares; the detector's share of the loss is the difference of the last two
RNEG_STATES = [("boost", 1, 1), ("full", 0, 1), ("full_detector_off", 0, 0)]
RNEG_DRAIN_TOLERANCE = 0.02


# the drain's rest lies within DRAIN_REST_WINDOW of the servo's target
DRAIN_REST_WINDOW = 0.05

# rest attempts of each state, in turn: pivot thresholds, and a gate nodeset as an offset from
# the operating deck's gate rest or none; gmin and source stepping fail on the rhigh lines at
# some of these at each corner, and ngspice's transient fallback then ends far from rest with the
# drain near vss, so a run that fell back is never used
RNEG_ATTEMPTS = [("pivrel=1e-5 pivtol=1e-17", None), ("pivrel=1e-3 pivtol=1e-15", None)] + [
    (pivots, offset) for offset in (0.0, 0.02, 0.04, 0.06, 0.08, 0.1, -0.02, -0.04, -0.06)
    for pivots in ("pivrel=1e-5 pivtol=1e-17", "pivrel=1e-3 pivtol=1e-15")]


def rneg_deck(header, netlist, vdd, state, pivots, gate_nodeset=None):
    boost, detector = {name: (boost, detector) for name, boost, detector in RNEG_STATES}[state]
    gate = "" if gate_nodeset is None else (f" v(xdut.xcore.gate)={gate_nodeset:.4f}"
                                            f" v(xdut.xcore.lsout)={gate_nodeset:.4f}")
    return f"""GATXO transistor negative resistance at full code, state {state}
.include {header}
.include {netlist}
.include {ROOT}/spice/gatxo.spice
.include {ROOT}/benches/parts.spice

Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 10
Cdd vdd 0 1n
Xref vref 0 reference v={{vref}}
Xiref iref 0 isink i={{iref}}
{preload.code_levels(31, vdd)}
Xen det_en 0 level v={detector * vdd}
Xvalid valid 0 level v={(1 - boost) * vdd}
Xdut vdd 0 xin xout vref iref clk_out det det_en code4 code3 code2 code1 code0 valid gatxo
Cclk clk_out 0 100f
Cdet det 0 5f
Xpins xin xout 0 pins
C0 xin xout 1.5p
Itest xout xin dc 0 ac 1

.nodeset v(xout)={preload.DRAIN_TARGET} v(xdut.xcore.filt)={preload.DRAIN_TARGET}{gate}
.options num_threads=1 {pivots}
.control
op
let drain_now = v(xout)
let bias_now = v(xdut.xcore.gate) - v(xdut.xcore.lsout)
print bias_now
echo "transistor_drain {state} $&drain_now"
ac lin 1 32768 32768
let rneg_now = -real(v(xin) - v(xout))
echo "transistor_rneg {state} $&rneg_now"
.endc
.end
"""


def rneg_at_rest(log, state):
    """Drain DC and Rneg of one state's run, or an error when the run did not end at rest."""
    if "transient op" in log.lower():
        raise xo.MeasurementError(f"{state}: ngspice fell back to a transient operating point")
    drain, rneg = parse_rneg(log, [state])[state]
    bias = xo.measured(log, "bias_now")
    if abs(bias) > 5e-3:
        raise xo.MeasurementError(f"{state}: {1e3 * bias:.1f} mV across the bias line")
    if abs(drain - preload.DRAIN_TARGET) > DRAIN_REST_WINDOW:
        raise xo.MeasurementError(f"{state}: drain at {drain:.3f} V")
    return drain, rneg


def transistor_rneg(header, netlist, vdd, gate_rest, folder):
    """Drain DC and Rneg per state of RNEG_STATES, each from the first of RNEG_ATTEMPTS at rest."""
    found = {}
    for state, _, _ in RNEG_STATES:
        failures = []
        for index, (pivots, offset) in enumerate(RNEG_ATTEMPTS):
            gate = None if offset is None else gate_rest + offset
            try:
                log = xo.run_ngspice(rneg_deck(header, netlist, vdd, state, pivots, gate),
                                     Path(folder) / state, f"attempt_{index}")
                found[state] = rneg_at_rest(log, state)
                break
            except xo.MeasurementError as err:
                failures.append(str(err))
        else:
            raise xo.MeasurementError(f"no rest found for the {state} Rneg deck: " + "; ".join(failures[:3]))
    return found


def parse_rneg(log, states=None):
    """Drain DC and transistor Rneg per state of RNEG_STATES."""
    tables = {}
    for label in ("transistor_drain", "transistor_rneg"):
        tables[label] = {}
        for match in re.finditer(rf"^{label}[ \t]+(\S+)[ \t]+(\S+)[ \t]*$", log, re.M):
            try:
                tables[label][match.group(1)] = float(match.group(2))
            except ValueError as err:
                raise xo.MeasurementError(f"unreadable line '{match.group(0)}'") from err
    states = [state for state, _, _ in RNEG_STATES] if states is None else states
    missing = [state for state in states
               if state not in tables["transistor_drain"] or state not in tables["transistor_rneg"]]
    if missing:
        raise xo.MeasurementError(f"no transistor Rneg in states {missing}")
    return {state: (tables["transistor_drain"][state], tables["transistor_rneg"][state]) for state in states}


def held_gate_netlist(text, name="xm1"):
    """The netlist with M1, by its name there, fed from its gate node through a held drop."""
    line = re.compile(rf"^{re.escape(name)} xout gate vss vss sg13_lv_nmos\b", re.I | re.M)
    if len(line.findall(text)) != 1:
        raise xo.MeasurementError("M1 of gatxo_core not found once in the netlist")
    return line.sub("Lhold gate m1h 1e12\nVdrop m1g m1h dc {drop}\nChold m1g vss 1\n"
                    f"{name} xout m1g vss vss sg13_lv_nmos", text)


def parse_loss(log):
    """Drain DC, DAC current, gate node DC and loss at each drop, in order of rising drain."""
    drains = re.findall(r"^core_drain\s+\S+\s+(\S+)\s+(\S+)\s+(\S+)\s*$", log, re.M)
    losses = re.findall(r"^core_loss\s+\S+\s+(\S+)\s*$", log, re.M)
    if len(drains) != len(losses):
        raise xo.MeasurementError(f"{len(drains)} drain levels for {len(losses)} losses")
    try:
        rows = [(float(drain), float(current), float(gate), float(loss))
                for (drain, current, gate), loss in zip(drains, losses)]
    except ValueError as err:
        raise xo.MeasurementError(f"unreadable loss table ({err})") from err
    if len(rows) != len(LOSS_DROPS):
        raise xo.MeasurementError(f"{len(rows)} loss points, {len(LOSS_DROPS)} expected")
    # a drop that the level shift cannot follow collapses the drain into M1's
    # triode region, which the model's drain clipping already covers
    rows = sorted(row for row in rows if row[0] > LOSS_LOWEST_DRAIN)
    if len(rows) < 2:
        raise xo.MeasurementError(f"the drain holds above {LOSS_LOWEST_DRAIN} V at {len(rows)} drops, 2 needed")
    drain, current, gate, loss = np.array(rows).T
    if (np.any(np.diff(drain) <= 0) or np.any(np.diff(gate) <= 0) or np.any(current <= 0)
            or np.any(loss <= 0) or np.any(loss > 1e6)):
        raise xo.MeasurementError(f"implausible loss table {rows}")
    return drain, current, gate, loss


def parse_operating(log):
    """DAC current, gate DC and drain DC per code, coupling and load capacitance from the log."""
    points = {}
    for match in re.finditer(r"^operating_point\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", log, re.M):
        try:
            code = int(match.group(1))
            points[code] = tuple(float(match.group(index)) for index in (2, 3, 4))
        except ValueError as err:
            raise xo.MeasurementError(f"unreadable operating point '{match.group(0)}'") from err
    missing = [code for code in range(1, 32) if code not in points]
    if missing:
        raise xo.MeasurementError(f"no operating point at codes {missing}")
    boost = re.findall(r"^operating_boost[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\S+)[ \t]*$", log, re.M)
    if len(boost) != 1:
        raise xo.MeasurementError(f"{len(boost)} operating points with the boost, 1 expected")
    try:
        points[gm.BOOST] = tuple(float(value) for value in boost[0])
    except ValueError as err:
        raise xo.MeasurementError(f"unreadable operating point with the boost {boost[0]}") from err
    if not points[gm.BOOST][0] > points[31][0]:
        raise xo.MeasurementError(f"M1 carries {points[gm.BOOST][0]:.3g} A with the boost, "
                                  f"no more than {points[31][0]:.3g} A at full code")
    return points, xo.measured(log, "coupling"), xo.measured(log, "c_load")


def read_sweeps(folder):
    return {float(vds): gm.read_sweep(Path(folder) / f"sweep_{vds}") for vds in DRAIN_VOLTAGES}


class CornerModel:
    """Sweeps, fit and operating points at one corner, and the oscillator they give."""

    def __init__(self, environment):
        try:
            self.folder = Path(environment["SIGNOFF_DIR"]) / "model"
            self.header = environment["SIGNOFF_HEADER"]
            self.netlist = environment["SIGNOFF_NETLIST"]
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.temp = float(environment["SIGNOFF_TEMP"])
            self.process = environment["SIGNOFF_PROCESS"]
        except KeyError as err:
            raise xo.MeasurementError(f"{err.args[0]} is not set; run this through signoff") from err
        if self.process not in gm.ADDED_LOSS:
            raise xo.MeasurementError(f"no added loss known for process {self.process}")

        netlist_text = Path(self.netlist).read_text()
        m1, _ = xo.device_name(self.netlist, preload.CORE, "gatxo_core", "XM1")
        self.m1 = m1_parameters(netlist_text, m1)
        xo.run_ngspice(sweep_deck(self.header, self.m1), self.folder / "sweep", "run")
        self.device, self.fit_rms_pct = gm.fit_device(read_sweeps(self.folder / "sweep"))
        self.zero_sweep = gm.read_sweep(self.folder / "sweep" / f"sweep_{ZERO_DRAIN}")

        log = xo.run_ngspice(operating_deck(self.header, self.netlist), self.folder / "operating", "run")
        self.points, self.coupling, self.c_load = parse_operating(log)
        self.lsb = self.points[31][0] / 31

        netlist = self.folder / "loss" / "cells.spice"
        netlist.parent.mkdir(parents=True, exist_ok=True)
        netlist.write_text(held_gate_netlist(netlist_text, m1))
        m1_current = preload.m1_probe(self.netlist)
        log = xo.run_ngspice(loss_deck(self.header, netlist, self.vdd, m1_current), self.folder / "loss", "run")
        drain, full_code, gate, measured = parse_loss(log)
        self.loss_drain = drain
        self.full_code = full_code
        self.loss_gate = gate
        self.transistor_rneg = transistor_rneg(self.header, self.netlist, self.vdd, self.points[31][1],
                                               self.folder / "rneg")
        for state, code in (("boost", gm.BOOST), ("full", 31), ("full_detector_off", 31)):
            rest, expected = self.transistor_rneg[state][0], self.points[code][2]
            if abs(rest - expected) > RNEG_DRAIN_TOLERANCE:
                raise xo.MeasurementError(f"the {state} Rneg deck rests with the drain at {rest:.3f} V, "
                                          f"the operating deck at {expected:.3f} V")
        self.detector_loss = self.transistor_rneg["full_detector_off"][1] - self.transistor_rneg["full"][1]
        # the held-gate deck runs with the detector off, because with it on its operating
        # point falls back to a pseudo-transient one with M1 off at tt and ss; the
        # detector's share is added from the plain full-code decks instead
        self.measured_loss = measured + self.detector_loss

        # the budget also holds M1's output conductance at its class-c peaks, which
        # a small-signal run misses, so the larger of the two is used
        self.loss = np.maximum(self.measured_loss, gm.ADDED_LOSS[self.process])
        self.oscillator = gm.Oscillator(
            device=self.device,
            dac_current={code: point[0] for code, point in self.points.items()},
            shift={code: point[2] - point[1] for code, point in self.points.items()},
            loss=(self.loss_drain, self.loss),
            coupling=self.coupling,
            c1=self.c_load,
            c2=self.c_load,
            dac_drain=(drain, full_code),
            drain_op={code: point[2] for code, point in self.points.items()},
            shift_gate=(gate, drain - gate),
            gate_op={code: point[1] for code, point in self.points.items()},
        )

        # the model's full-code Rneg less its loss lies above the transistor figure; a copy that
        # takes the difference as loss bounds the start-up time from above
        self.loss_gap = self.oscillator.net_rneg(31) - self.transistor_rneg["full"][1]
        self.gap_oscillator = dataclasses.replace(
            self.oscillator, loss=(self.loss_drain, self.loss + max(self.loss_gap, 0.0)), _growth={})
        self.start = self.coupling * gm.thermal_amplitude(self.temp, self.c_load)

    def search(self, trip=gm.TRIP_GATE, w_cycles=gm.W_CYCLES, min_code=gm.MIN_CODE,
               timeout_cycles=gm.TRIP_TIMEOUT, release=None):
        return gm.search(self.oscillator, self.start, trip, w_cycles, min_code, timeout_cycles, release)


def corner_model(environment):
    """The corner's CornerModel, built once for all benches at the corner.

    It is built from this file imported as the module model, so that its pickle in the shared
    store names a class that every bench can load, also when this file runs as the model bench.
    """
    import model as module
    return shared.once("model", (), lambda: module.CornerModel(environment), environment)


def drive_run(corner, code, amplitude, per_volt, cycles):
    """Preloaded whole-circuit run for the core current at a gate amplitude.

    Gear integration, and a finer maximum step on each retry, because runs
    stopped on a too-small timestep at tt and ss. Gear's numerical damping is
    far below what the current's harmonics would show, and the envelope is
    not measured here. The squarer keeps its input stage alone, which loads xin as the whole
    squarer does; its output stages only load the supply and take most of the run's time.
    """
    folder = corner.folder / "drive_300"
    text = preload.deck(corner, code, amplitude / per_volt, cycles, top=preload.squarer_input_file(corner, folder))
    tran = re.search(r"^tran (\S+) (\S+) 0 (\S+)$", text, re.M)
    if text.count("method=trap") != 1 or tran is None:
        raise xo.MeasurementError("the preloaded deck no longer has one trap option and one tran line")
    for points in DRIVE_POINTS_PER_CYCLE:
        step = f"{xo.PERIOD / points:.6g}"
        deck = text.replace("method=trap", "method=gear").replace(
            tran.group(0), f"tran {step} {tran.group(2)} 0 {step}")
        try:
            xo.run_ngspice(deck, folder, "run")
        except xo.MeasurementError:
            if "timestep too small" not in (folder / "run.log").read_text().lower():
                raise
            print(f"model: {points} points a cycle stopped on timestep, retrying finer", file=sys.stderr)
            continue
        print(f"drive_points_per_cycle = {points}")
        return xo.read_wrdata(folder / "run.dat", preload.SAVED)
    raise xo.MeasurementError(f"the drive run stopped on timestep at every step down to {points} a cycle")


def settled_search(corner_env, trip=gm.TRIP_GATE, release=None):
    """The search at the corner, from the model with the given gate trip and release.

    Like the logic, a search whose first trip comes after the timeout ends at MIN_CODE.
    """
    return corner_model(corner_env).search(trip, release=release)


def settled_code(corner_env, trip=gm.TRIP_GATE, release=None):
    return settled_search(corner_env, trip, release).code


def main():
    started = os.times().elapsed
    model = corner_model(os.environ)
    device = model.device
    print(f"fit_vt_v = {device.vt:.4f}")
    print(f"fit_slope_mv = {device.slope * 1e3:.2f}")
    print(f"fit_beta_ua = {device.beta * 1e6:.3f}")
    print(f"fit_theta = {device.theta:.4f}")
    print(f"fit_sigma = {device.sigma:.4f}")
    print(f"fit_m = {device.m:.4f}")
    print(f"fit_rms_pct = {model.fit_rms_pct:.2f}")
    print(f"lsb_na = {model.lsb * 1e9:.3f}")
    print(f"coupling = {model.coupling:.4f}")
    print(f"c_load_pf = {model.c_load * 1e12:.3f}")
    for drain, full_code, gate, measured in zip(model.loss_drain, model.full_code, model.loss_gate,
                                                model.measured_loss):
        print(f"loss_at_drain_{drain * 1e3:.0f}mv_kohm = {measured / 1e3:.1f}")
        print(f"full_code_at_drain_{drain * 1e3:.0f}mv_na = {full_code * 1e9:.2f}")
        print(f"shift_at_drain_{drain * 1e3:.0f}mv_v = {drain - gate:.4f}")
    print(f"added_loss_budget_kohm = {gm.ADDED_LOSS[model.process] / 1e3:.1f}")
    print(f"rneg_full_kohm = {model.oscillator.small_signal_rneg(31) / 1e3:.1f}")
    print(f"detector_loss_kohm = {model.detector_loss / 1e3:.2f}")
    print(f"loss_gap_kohm = {model.loss_gap / 1e3:.1f}")
    print(f"boost_current_na = {model.points[gm.BOOST][0] * 1e9:.1f}")
    print(f"boost_drain_v = {model.points[gm.BOOST][2]:.4f}")

    # the model's Rneg less its loss beside the transistor figure of the same state
    for state, code in (("boost", gm.BOOST), ("full", 31)):
        drain, rneg = model.transistor_rneg[state]
        print(f"rneg_{state}_model_kohm = {model.oscillator.net_rneg(code) / 1e3:.1f}")
        print(f"rneg_{state}_transistor_kohm = {rneg / 1e3:.1f}")
        print(f"rneg_{state}_transistor_drain_v = {drain:.4f}")
    print(f"thermal_gate_uv = {model.start * 1e6:.4f}")

    # the times come from the search without its timeout, so that a late trip shows as a
    # late time and not as a timeout that meets the limit; a trip that never comes leaves
    # both times unprinted, so that their rows fail as not measured
    never_trips = None
    print(f"w_cycles = {gm.W_CYCLES}")
    print(f"trip_gate_mv = {gm.TRIP_GATE * 1e3:.1f}")
    print(f"full_code_amplitude_mv = {model.oscillator.equilibrium(31) * 1e3:.1f}")
    try:
        untimed = model.search(timeout_cycles=None)
        print(f"t_trip_s = {untimed.t_trip:.4f}")
        print(f"t_valid_s = {untimed.t_valid:.4f}")
        bound = model.gap_oscillator.time_to(gm.BOOST, model.start, gm.TRIP_GATE)
        print(f"t_valid_with_loss_gap_s = {bound + (gm.SYNC_CYCLES + gm.CONFIRM_CYCLES) * gm.PERIOD:.4f}")
        print(f"t_cal_s = {untimed.t_done:.4f}")
        print(f"untimed_code = {untimed.code}")
    except gm.ModelError as err:
        never_trips = str(err)
    result = model.search()
    lowest = gm.lowest_holding_code(model.oscillator)
    print(f"timed_out = {int(result.timed_out)}")
    print(f"settled_code = {result.code}")
    print(f"settled_amplitude_mv = {model.oscillator.equilibrium(result.code) * 1e3:.1f}")
    print(f"min_code = {lowest if lowest is not None else -1}")

    # class-C gate DC limit at the settled current, from the kit's sweep at the drain target
    settled_current = model.points[result.code][0]
    zero = gm.gate_dc_zero_amplitude(*model.zero_sweep, settled_current)
    print(f"settled_current_na = {settled_current * 1e9:.2f}")
    print(f"gate_dc_zero_amplitude_mv = {zero * 1e3:.1f}")
    print(f"gate_dc_zero_margin_mv = {(zero - gm.TRIP_GATE) * 1e3:.1f}")
    for w_cycles in (4096, 16384):
        if never_trips:
            break
        other = model.search(w_cycles=w_cycles, timeout_cycles=None)
        print(f"settled_code_w{w_cycles} = {other.code}")
        print(f"t_cal_w{w_cycles}_s = {other.t_done:.4f}")
    print(f"min_code_used = {gm.MIN_CODE}")
    print(f"model_seconds = {os.times().elapsed - started:.1f}")

    corner = preload.Corner()
    per_volt = preload.kick_per_volt(corner)
    cycles = DRIVE_SETTLE_CYCLES + DRIVE_MEASURE_CYCLES
    time, wave = drive_run(corner, result.code, DRIVE_GATE, per_volt, cycles + 2)
    start = DRIVE_SETTLE_CYCLES * xo.PERIOD
    amplitude = float(xo.cycle_amplitudes(time, wave["gate"], start, DRIVE_MEASURE_CYCLES).mean())
    i0_run, i1_run = xo.fundamental_and_dc(time, wave["m1"], start, DRIVE_MEASURE_CYCLES)
    stop = start + DRIVE_MEASURE_CYCLES * xo.PERIOD
    gate_dc_run = xo.average(time, wave["gate"], start, stop)
    drain_dc_run = xo.average(time, wave["xout"], start, stop)
    gate_dc, i0_model, i1_model, _ = model.oscillator.operating(result.code, amplitude)
    print(f"drive_gate_mv = {amplitude * 1e3:.2f}")
    print(f"run_gate_dc_v = {gate_dc_run:.4f}")
    print(f"model_gate_dc_v = {gate_dc:.4f}")
    print(f"run_drain_dc_v = {drain_dc_run:.4f}")
    print(f"model_drain_dc_v = {gate_dc + model.oscillator.shift_at(result.code, gate_dc):.4f}")
    print(f"run_i0_na = {i0_run * 1e9:.2f}")
    print(f"model_i0_na = {i0_model * 1e9:.2f}")
    print(f"run_i1_na = {i1_run * 1e9:.2f}")
    print(f"model_i1_na = {abs(i1_model) * 1e9:.2f}")
    print(f"i1_error_pct = {100 * abs(abs(i1_model) - i1_run) / i1_run:.2f}")
    print(f"bench_seconds = {os.times().elapsed - started:.1f}")
    if never_trips:
        print(f"model: {never_trips}, so clock_valid_time and calibration_time have no figure", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (xo.MeasurementError, gm.ModelError) as err:
        print(f"model: {err}", file=sys.stderr)
        sys.exit(1)
