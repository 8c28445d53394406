"""Describing-function model of the GATXO class-C Pierce oscillator."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import optimize

F_XTAL = 32768.0
OMEGA = 2 * np.pi * F_XTAL
PERIOD = 1 / F_XTAL
BOLTZMANN = 1.380649e-23

RM = 50e3
CM = 2.5e-15
C0 = 1.5e-12
LM = 1 / (OMEGA**2 * CM)
C_LOAD = 13e-12

# budgeted loss of the bias network and of M1's output conductance on top of Rm,
# the least that the model takes; ss has no budget of its own and takes tt's
ADDED_LOSS = {"tt": 25e3, "ss": 25e3, "ff": 35e3}

TRIP_GATE = 0.315
W_CYCLES = 8192
MIN_CODE = 16
CONFIRM_CYCLES = 256
SYNC_CYCLES = 2
TRIP_TIMEOUT = 2**15
FULL_CODE = 31
# the start-up state, full code with the boost group on until valid rises
BOOST = "boost"
HOLD_AMPLITUDE = 0.250

POINTS = 128
THETA = 2 * np.pi * np.arange(POINTS) / POINTS


class ModelError(RuntimeError):
    pass


def read_sweep(path):
    """Gate voltage and drain current of one ngspice wrdata sweep file."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no sweep file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as err:
        raise ModelError(f"{path}: unreadable sweep ({err})") from err
    if data.shape[1] != 2 or data.shape[0] < 20:
        raise ModelError(f"{path}: expected two columns and at least 20 points, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: sweep holds nan or inf")
    vgs, ids = data[:, 0], data[:, 1]
    if np.any(np.diff(vgs) <= 0):
        raise ModelError(f"{path}: gate voltage is not increasing")
    if ids[-1] <= 0 or ids[-1] < 100 * abs(ids[0]):
        raise ModelError(f"{path}: drain current does not turn on")
    return vgs, ids


@dataclass
class Device:
    """i = beta*(s_f^2 - s_r^2)/(1 + theta*s_f), s = K*ln(1 + exp(v/K)).

    The forward overdrive is v_f = vgs - vt + sigma*vds and the reverse one
    v_r = v_f - m*vds. The reverse term clips the current when the drain
    falls towards saturation. In weak inversion s^2 grows as exp(2*v/K), so
    K is 2*n*UT, and m = n makes the drain factor 1 - exp(-vds/UT).
    """

    vt: float
    slope: float
    beta: float
    theta: float
    sigma: float = 0.0
    m: float = 1.3

    def smooth(self, overdrive):
        return self.slope * np.logaddexp(0.0, overdrive / self.slope)

    def current(self, vgs, vds):
        forward = self.smooth(vgs - self.vt + self.sigma * vds)
        reverse = self.smooth(vgs - self.vt + self.sigma * vds - self.m * vds)
        return self.beta * (forward**2 - reverse**2) / (1 + self.theta * forward)

    def saturated(self, vgs):
        forward = self.smooth(vgs - self.vt)
        return self.beta * forward**2 / (1 + self.theta * forward)


FIT_LOW = 1e-10
FIT_HIGH = 2e-5


def fit_device(sweeps):
    """Least-squares fit on log current over every sweep, {vds: (vgs, ids)}."""
    if len(sweeps) < 3:
        raise ModelError(f"{len(sweeps)} drain voltages swept, at least 3 needed")
    vgs_all, vds_all, ids_all = [], [], []
    for vds, (vgs, ids) in sorted(sweeps.items()):
        keep = (ids > FIT_LOW) & (ids < FIT_HIGH)
        vgs_all.append(vgs[keep])
        vds_all.append(np.full(keep.sum(), vds))
        ids_all.append(ids[keep])
    vgs = np.concatenate(vgs_all)
    vds = np.concatenate(vds_all)
    log_ids = np.log(np.concatenate(ids_all))
    if len(vgs) < 30:
        raise ModelError("too few sweep points inside the fit range")

    def residual(p):
        device = Device(p[0], p[1], np.exp(p[2]), p[3], p[4], p[5])
        return np.log(np.maximum(device.current(vgs, vds), 1e-30)) - log_ids

    start = [0.35, 0.07, np.log(1e-4), 1.0, 0.02, 1.3]
    bounds = ([-0.5, 0.02, np.log(1e-8), 0.0, -0.2, 0.5], [1.0, 0.2, np.log(1e-1), 50.0, 0.3, 3.0])
    result = optimize.least_squares(residual, start, bounds=bounds, x_scale="jac")
    if not result.success:
        raise ModelError(f"device fit failed: {result.message}")
    p = result.x
    device = Device(p[0], p[1], np.exp(p[2]), p[3], p[4], p[5])
    rms_pct = 100 * float(np.sqrt(np.mean(np.expm1(np.abs(result.fun))**2)))
    return device, rms_pct


def coefficients(device, gate_dc, amplitude, drain_dc, drain_ratio=-1.0):
    """DC and complex fundamental of the current for vg = gate_dc + A*cos(theta).

    The drain is drain_dc + Re(drain_ratio*A*exp(j*theta)); a ratio near -1
    puts the drain trough at the gate crest, where the current clips.
    """
    phasor = np.exp(1j * THETA)
    vg = gate_dc + amplitude * np.cos(THETA)
    vd = drain_dc + amplitude * np.real(drain_ratio * phasor)
    current = device.current(vg, vd)
    return float(np.mean(current)), complex(2 * np.mean(current * np.conj(phasor)))


def thermal_amplitude(temp_c, c1=C_LOAD, lm=LM):
    """Thermal amplitude of the crystal mode at xin, sqrt(kT/Lm)/(omega*C1)."""
    return np.sqrt(BOLTZMANN * (temp_c + 273.15) / lm) / (OMEGA * c1)


def pierce_impedance(gm, c1=C_LOAD, c2=C_LOAD, c0=C0, omega=OMEGA):
    """Impedance that the motional arm sees between xout and xin, gm referred to xin."""
    y = np.array([[1j * omega * (c1 + c0), -1j * omega * c0],
                  [gm - 1j * omega * c0, 1j * omega * (c2 + c0)]])
    vin, vout = np.linalg.solve(y, np.array([-1.0, 1.0]))
    return complex(vout - vin)


@dataclass
class Oscillator:
    """The core at one corner: device fit, DAC current per code and the circuit around M1.

    dac_current and shift (drain DC less gate DC) are per code, coupling is
    the gate amplitude over the xin amplitude. loss is the resistance that
    the core adds to the motional arm, a number or a table (drain DC, loss)
    that is read at the drain DC. dac_drain, a table (drain DC, current) at
    full code, scales the DAC current from its operating-point drain
    (drain_op per code) to the drain DC at an amplitude. shift_gate, a table
    (gate DC, shift) at full code, moves each code's shift from its
    operating-point gate (gate_op per code) to the gate DC at an amplitude,
    because the level shift loses headroom as the class-C gate DC falls.
    Amplitudes are at the gate.
    """

    device: Device
    dac_current: dict
    shift: dict
    loss: object
    coupling: float = 0.97
    c1: float = C_LOAD
    c2: float = C_LOAD
    dac_drain: tuple = None
    drain_op: dict = None
    shift_gate: tuple = None
    gate_op: dict = None
    _growth: dict = field(default_factory=dict, repr=False)

    def loss_at(self, drain_dc):
        if np.isscalar(self.loss):
            return float(self.loss)
        drain, loss = self.loss
        return float(np.interp(drain_dc, drain, loss))

    def bias(self, code, drain_dc):
        current = self.dac_current[code]
        if self.dac_drain is None:
            return current
        drain, full = self.dac_drain
        return current * np.interp(drain_dc, drain, full) / np.interp(self.drain_op[code], drain, full)

    def shift_at(self, code, gate_dc):
        shift = self.shift[code]
        if self.shift_gate is None:
            return shift
        gate, full = self.shift_gate
        return shift + np.interp(gate_dc, gate, full) - np.interp(self.gate_op[code], gate, full)

    def drain_ratio(self, gm):
        ratio = -self.c1 / self.c2 + 1j * gm / (OMEGA * self.c2)
        return ratio / self.coupling

    def operating(self, code, amplitude):
        """Gate DC, DC current, fundamental and transconductance from xin, both complex."""
        if self.dac_current[code] <= 0:
            raise ModelError(f"code {code}: no DAC current")
        gm = 0j
        for _ in range(8):
            ratio = self.drain_ratio(gm)

            def excess(gate_dc, ratio=ratio):
                drain_dc = gate_dc + self.shift_at(code, gate_dc)
                i0, _ = coefficients(self.device, gate_dc, amplitude, drain_dc, ratio)
                return np.log(max(i0, 1e-30)) - np.log(self.bias(code, drain_dc))

            low, high = -1.5, 1.5
            if excess(low) > 0 or excess(high) < 0:
                raise ModelError(f"code {code}, {amplitude * 1e3:.1f} mV: no gate DC carries "
                                 f"{self.dac_current[code]:.3g} A")
            gate_dc = optimize.brentq(excess, low, high, xtol=1e-7)
            drain_dc = gate_dc + self.shift_at(code, gate_dc)
            i0, i1 = coefficients(self.device, gate_dc, amplitude, drain_dc, ratio)
            new_gm = self.coupling * i1 / amplitude
            if abs(new_gm - gm) < 1e-5 * abs(new_gm):
                break
            gm = new_gm
        return gate_dc, i0, i1, new_gm

    def growth_rate(self, code, amplitude):
        """Envelope rate d(ln A)/dt in 1/s."""
        gate_dc, _, _, gm = self.operating(code, amplitude)
        rneg = -pierce_impedance(gm, self.c1, self.c2).real
        return (rneg - RM - self.loss_at(gate_dc + self.shift_at(code, gate_dc))) / (2 * LM)

    def small_signal_rneg(self, code):
        _, _, _, gm = self.operating(code, 1e-4)
        return -pierce_impedance(gm, self.c1, self.c2).real

    def net_rneg(self, code):
        """Small-signal Rneg less the added loss, the figure that the negres bench measures."""
        gate_dc, _, _, gm = self.operating(code, 1e-4)
        loss = self.loss_at(gate_dc + self.shift_at(code, gate_dc))
        return -pierce_impedance(gm, self.c1, self.c2).real - loss

    def passive_rate(self):
        return -(RM + self.loss_at(0.0)) / (2 * LM)

    def growth_table(self, code):
        """Envelope rate against ln A up to 0.8 V.

        Above the amplitude where no gate DC carries the DAC current the drain
        has collapsed and the core gives no drive, so the table ends there
        with the crystal's passive decay.
        """
        if code not in self._growth:
            log_amplitude = np.linspace(np.log(1e-4), np.log(0.8), 60)
            rate = []
            for x in log_amplitude:
                try:
                    rate.append(self.growth_rate(code, np.exp(x)))
                except ModelError:
                    rate.append(self.passive_rate())
                    break
            if len(rate) < 2:
                raise ModelError(f"code {code}: no operating point even at small amplitude")
            self._growth[code] = (log_amplitude[:len(rate)], np.array(rate))
        return self._growth[code]

    def rate(self, code, amplitude):
        log_amplitude, rate = self.growth_table(code)
        return np.interp(np.log(amplitude), log_amplitude, rate, right=self.passive_rate())

    def equilibrium(self, code):
        """Gate amplitude where the envelope neither grows nor decays, 0 if it never starts."""
        log_amplitude, rate = self.growth_table(code)
        if rate[0] <= 0:
            return 0.0
        if rate[-1] > 0:
            raise ModelError(f"code {code}: still growing at {np.exp(log_amplitude[-1]):.2f} V")
        index = int(np.nonzero(rate <= 0)[0][0])
        try:
            root = optimize.brentq(lambda x: self.growth_rate(code, np.exp(x)),
                                   log_amplitude[index - 1], log_amplitude[index], xtol=1e-6)
        except ModelError:
            root = optimize.brentq(lambda x: self.rate(code, np.exp(x)),
                                   log_amplitude[index - 1], log_amplitude[index], xtol=1e-6)
        return float(np.exp(root))

    def time_to(self, code, start, target):
        """Seconds for the envelope to grow from start to target, inf if it stops short."""
        if target <= start:
            return 0.0
        log_amplitude = np.linspace(np.log(start), np.log(target), 2000)
        rate = self.rate(code, np.exp(log_amplitude))
        if np.any(rate <= 0):
            return np.inf
        return float(np.trapezoid(1 / rate, log_amplitude))

    def evolve(self, code, amplitude, seconds, steps=400):
        """Envelope after a time at a fixed code, by fourth-order Runge-Kutta in ln A."""
        x = np.log(amplitude)
        h = seconds / steps

        def f(value):
            return self.rate(code, np.exp(value))

        for _ in range(steps):
            k1 = f(x)
            k2 = f(x + h * k1 / 2)
            k3 = f(x + h * k2 / 2)
            k4 = f(x + h * k3)
            x += h * (k1 + 2 * k2 + 2 * k3 + k4) / 6
        return float(np.exp(x))


@dataclass
class SearchResult:
    t_trip: float
    t_valid: float
    t_done: float
    code: int
    timed_out: bool
    steps: list


def search(oscillator, start, trip=TRIP_GATE, w_cycles=W_CYCLES, min_code=MIN_CODE,
           timeout_cycles=TRIP_TIMEOUT, release=None):
    """Time course of the calibration search, from a gate amplitude at reset.

    Until valid rises the oscillator runs in its BOOST state where it has one,
    at full code otherwise.

    The detector is taken to follow the envelope: det rises when the gate
    amplitude passes the trip and falls when it drops below the release, the
    trip less the comparator's hysteresis (the trip itself when None). Times
    count from the release of reset. With timeout_cycles None the first-trip
    timeout is left out, which gives the times that a late trip would have taken.
    """
    if release is None:
        release = trip
    if release > trip:
        raise ModelError(f"release {release * 1e3:.1f} mV lies above the {trip * 1e3:.1f} mV trip")
    waiting = BOOST if BOOST in oscillator.dac_current else FULL_CODE
    t_trip = oscillator.time_to(waiting, start, trip)
    t_valid = t_trip + (SYNC_CYCLES + CONFIRM_CYCLES) * PERIOD
    if timeout_cycles is not None and t_valid > timeout_cycles * PERIOD:
        timeout = timeout_cycles * PERIOD
        return SearchResult(t_trip, timeout, timeout, min_code, True, [])
    if not np.isfinite(t_trip):
        raise ModelError(f"the envelope never reaches the {trip * 1e3:.0f} mV trip at full code")

    # valid releases the boost and takes the first step down together
    amplitude = oscillator.evolve(waiting, trip, t_valid - t_trip, steps=50)
    code = FULL_CODE
    t = t_valid
    steps = [(t, code, amplitude)]
    if code <= min_code:
        return SearchResult(t_trip, t_valid, t, code, False, steps)
    code -= 1
    while True:
        amplitude = oscillator.evolve(code, amplitude, w_cycles * PERIOD)
        t += w_cycles * PERIOD
        steps.append((t, code, amplitude))
        if amplitude > release and code > min_code:
            code -= 1
        else:
            return SearchResult(t_trip, t_valid, t, code, False, steps)


def gate_dc_zero_amplitude(vgs, ids, current):
    """Gate amplitude at which a DC current needs a class-C gate DC of exactly 0 V.

    vgs and ids are a static sweep of the device at the drain's DC level.
    Above this amplitude the balance would need the gate below vss, which no
    driver of the bias line can hold.
    """
    vgs = np.asarray(vgs, dtype=float)
    ids = np.asarray(ids, dtype=float)
    if vgs.shape != ids.shape or len(vgs) < 20 or np.any(np.diff(vgs) <= 0) or not np.all(np.isfinite(ids)):
        raise ModelError("the gate sweep is not a rising table of at least 20 points")
    if not current > 0:
        raise ModelError(f"no gate amplitude balances {current:.3g} A")
    log_ids = np.log(np.maximum(ids, 1e-30))

    def excess(amplitude):
        average = np.mean(np.exp(np.interp(amplitude * np.cos(THETA), vgs, log_ids)))
        return np.log(average) - np.log(current)

    if excess(0.0) >= 0:
        return 0.0
    high = float(vgs[-1])
    if excess(high) < 0:
        raise ModelError(f"{current:.3g} A is not reached at 0 V of gate DC within the {high:.2f} V sweep")
    return float(optimize.brentq(excess, 0.0, high, xtol=1e-6))


def lowest_holding_code(oscillator, hold=HOLD_AMPLITUDE):
    """Lowest code whose equilibrium keeps the hold amplitude, None if even full code falls short."""
    lowest = None
    for code in range(FULL_CODE, -1, -1):
        if oscillator.dac_current.get(code, 0) <= 0 or oscillator.equilibrium(code) < hold:
            break
        lowest = code
    return lowest
