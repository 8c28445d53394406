"""Rising trip of the transistor detector, as an xin amplitude, and its behaviour on slow ramps.

Run alone it is the trip bench: the trip, then a rising and a falling ramp through it, which
give the first rise of det, its fall, the hold ripple and the comparator's hysteresis.
"""

import sys

import numpy as np

import preload
import shared
import xo

LOW = 0.280
HIGH = 0.360
RESOLUTION = 0.0002
CYCLES = 48
POINTS_PER_CYCLE = 128

ENABLE_CYCLES = 4
RAMP_CYCLES = 200
RAMP_PROBES = ["det", "hold", "replica"]

# envelope corners as (cycle, xin amplitude less the trip)
# det must switch on the last, slow segment: 0.05 mV a cycle up, 0.075 mV a cycle down
# the falling ramp starts high enough for det to be high by cycle 30
RISE = [(0, -0.005), (40, -0.005), (200, 0.003)]
FALL = [(0, 0.008), (30, 0.008), (40, -0.004), (200, -0.016)]


def _deck(corner, title, source, cycles, probes):
    period = xo.PERIOD
    enable = ENABLE_CYCLES * period
    step = period / POINTS_PER_CYCLE
    saved = " ".join(f"v({name})" for name in probes)
    return f"""{title}
.include {corner.header}
.include {corner.netlist}
.include {preload.ROOT}/benches/parts.spice

Xsupply vdd 0 supply v={{vdd}}
Xref vref 0 reference v={{vref}}
Xiref iref 0 isink i={{iref}}

* bias from the dac block at a mid code, its output held at the drain's level
Xdac drain iref pbias nbias code4 code3 code2 code1 code0 vdd 0 valid gatxo_dac
Xvalid valid 0 level v={corner.vdd}
{preload.code_levels(18, corner.vdd)}
Vdrain drain_src 0 0.55
Rdrain drain_src drain 10k

* crystal pin: a sine through 10 kohm into the pin's 13 pF
{source}
Rxin sine_dc xin 10k
XCxin xin 0 cap_cmim w=89.4u l=89.4u
Cpad xin 0 1p

* detector enabled after a few cycles, as the logic does after reset
Ven en_src 0 pwl(0 0 {enable:.6g} 0 {enable + 1e-7:.6g} {corner.vdd})
Ren en_src det_en 1k
Xladder vref tap det_en vdd 0 gatxo_ladder
Xdetector xin tap hold replica det_en pbias vdd 0 gatxo_detector
Xcomparator hold replica det det_en pbias nbias vdd 0 gatxo_comparator
Cdet det 0 10f

{preload.OPTIONS}
.save {saved}
.control
set wr_singlescale
tran {step:.6g} {cycles * period:.6g} 0 {step:.6g}
wrdata run.dat {saved}
.endc
.end
"""


def deck(corner, amplitude):
    source = f"Vsine sine_dc 0 sin({{vref}} {amplitude:.6g} {1 / xo.PERIOD:.6f})"
    return _deck(corner, f"GATXO detector at a held xin amplitude of {amplitude * 1e3:.2f} mV",
                 source, CYCLES, ["det"])


def ramp_points(trip, shape):
    """Envelope corners of a ramp around the trip, as (time, amplitude)."""
    return [(cycle * xo.PERIOD, trip + offset) for cycle, offset in shape]


def ramp_deck(corner, points):
    corners = " ".join(f"{time:.6g} {amplitude:.6g}" for time, amplitude in points)
    source = f"""Venvelope envelope 0 pwl({corners})
Bsine sine_dc 0 v = {{vref}} + v(envelope)*sin({2 * np.pi / xo.PERIOD:.8g}*time)"""
    return _deck(corner, "GATXO detector on a slow ramp of the xin amplitude", source,
                 RAMP_CYCLES, RAMP_PROBES)


def tripped(time, det, vdd, cycles=CYCLES):
    """det high over the last eight cycles of a run of the given length."""
    start = (cycles - 8) * xo.PERIOD
    if time[-1] < start + 7.5 * xo.PERIOD:
        raise xo.MeasurementError(f"the run ended at {time[-1]:.6g} s, before its last eight cycles")
    return xo.average(time, det, start, time[-1]) > vdd / 2


def rise(corner):
    """Lowest held xin amplitude at which det ends high, by bisection."""
    return shared.once("rise", (), lambda: rise_runs(corner))


def rise_runs(corner):
    def high(amplitude):
        folder = corner.folder / f"trip_{amplitude * 1e6:.0f}uv"
        xo.run_ngspice(deck(corner, amplitude), folder, "run")
        time, wave = xo.read_wrdata(folder / "run.dat", ["det"])
        return tripped(time, wave["det"], corner.vdd)

    low, high_end = LOW, HIGH
    if high(low) or not high(high_end):
        raise xo.MeasurementError(f"the trip lies outside {LOW * 1e3:.0f} to {HIGH * 1e3:.0f} mV")
    while high_end - low > RESOLUTION:
        middle = 0.5 * (low + high_end)
        if high(middle):
            high_end = middle
        else:
            low = middle
    return high_end


def edges(time, det, vdd, start, rising):
    """Crossings of half supply after start, rising or falling."""
    found = xo.crossings(time, det, vdd / 2, rising)
    return found[found > start]


def first_edge(time, det, vdd, start, rising):
    found = edges(time, det, vdd, start, rising)
    if len(found) == 0:
        sense = "rose" if rising else "fell"
        raise xo.MeasurementError(f"det never {sense} after {start:.6g} s")
    return float(found[0])


def envelope_at(points, moment):
    times, amplitudes = zip(*points)
    return float(np.interp(moment, times, amplitudes))


def ripple(time, hold, stop):
    """Peak-to-peak hold over the whole cycle that ends at stop."""
    start = stop - xo.PERIOD
    if start < time[0] or stop > time[-1]:
        raise xo.MeasurementError(f"the cycle before {stop:.6g} s lies outside the run")
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 16:
        raise xo.MeasurementError(f"only {np.count_nonzero(keep)} points in the cycle before {stop:.6g} s")
    return float(hold[keep].max() - hold[keep].min())


def hysteresis(time, replica, edge, rising):
    """Replica step at a det edge: the level while det is high less the level while it is low.

    Both levels are averaged over two cycles, one cycle clear of the edge.
    """
    before = xo.average(time, replica, edge - 3 * xo.PERIOD, edge - xo.PERIOD)
    after = xo.average(time, replica, edge + xo.PERIOD, edge + 3 * xo.PERIOD)
    return after - before if rising else before - after


def ramp_edge(time, wave, vdd, points, rising):
    """The det edge on a ramp: envelope there, edges back, hold ripple and hysteresis.

    det must sit in its starting state at the end of the ramp's flat start, and switch
    on the ramp's last segment.
    """
    missing = [name for name in RAMP_PROBES if name not in wave]
    if missing:
        raise xo.MeasurementError(f"no {', '.join(missing)} in the ramp run")
    det = wave["det"]
    flat = points[1][0]
    start = (time > ENABLE_CYCLES * xo.PERIOD) & (time <= flat)
    if not np.any(start):
        raise xo.MeasurementError("no points between the enable and the start of the ramp")
    if rising and det[start].max() > vdd / 2:
        raise xo.MeasurementError("det was high before the ramp began")
    if not rising and det[time <= flat][-1] < vdd / 2:
        raise xo.MeasurementError("det was not high when the ramp began")
    edge = first_edge(time, det, vdd, flat, rising)
    if edge < points[-2][0]:
        raise xo.MeasurementError(f"det switched at {edge:.6g} s, before the last segment of the ramp")
    if edge + 4 * xo.PERIOD > time[-1]:
        raise xo.MeasurementError(f"det switched at {edge:.6g} s, too near the end of the run")
    return {
        "amplitude": envelope_at(points, edge),
        "back": len(edges(time, det, vdd, edge, not rising)),
        "ripple": ripple(time, wave["hold"], edge - 0.01 * xo.PERIOD),
        "hysteresis": hysteresis(time, wave["replica"], edge, rising),
    }


def ramp(corner, name, points, rising):
    """The edge of det on a slow ramp of the xin amplitude through the given points."""
    return shared.once("ramp", (name, points, rising), lambda: ramp_run(corner, name, points, rising))


def ramp_run(corner, name, points, rising):
    folder = corner.folder / name
    xo.run_ngspice(ramp_deck(corner, points), folder, "run")
    time, wave = xo.read_wrdata(folder / "run.dat", RAMP_PROBES)
    if time[-1] < (RAMP_CYCLES - 0.01) * xo.PERIOD:
        raise xo.MeasurementError(f"{name}: the run ended at {time[-1]:.6g} s")
    try:
        return ramp_edge(time, wave, corner.vdd, points, rising)
    except xo.MeasurementError as err:
        raise xo.MeasurementError(f"{name}: {err}") from err


def main():
    corner = preload.Corner()
    _, gate_over_xin = preload.kick(corner)
    print(f"gate_over_xin = {gate_over_xin:.4f}")

    trip = rise(corner)
    print(f"trip_xin_mv = {trip * 1e3:.2f}")
    print(f"trip_mv = {trip * gate_over_xin * 1e3:.2f}")

    up = ramp(corner, "ramp_up", ramp_points(trip, RISE), True)
    print(f"ramp_rise_mv = {up['amplitude'] * gate_over_xin * 1e3:.2f}")
    print(f"ramp_rise_offset_mv = {(up['amplitude'] - trip) * gate_over_xin * 1e3:.2f}")
    print(f"ramp_rise_det_falls = {up['back']}")
    print(f"hold_ripple_mv = {up['ripple'] * 1e3:.2f}")
    print(f"hysteresis_mv = {up['hysteresis'] * 1e3:.2f}")
    print(f"hysteresis_over_ripple = {up['hysteresis'] / up['ripple']:.2f}")

    down = ramp(corner, "ramp_down", ramp_points(trip, FALL), False)
    print(f"ramp_fall_mv = {down['amplitude'] * gate_over_xin * 1e3:.2f}")
    print(f"ramp_fall_below_trip_mv = {(trip - down['amplitude']) * gate_over_xin * 1e3:.2f}")
    print(f"ramp_fall_det_rises = {down['back']}")
    print(f"hold_ripple_fall_mv = {down['ripple'] * 1e3:.2f}")
    print(f"hysteresis_fall_mv = {down['hysteresis'] * 1e3:.2f}")


if __name__ == "__main__":
    try:
        main()
    except xo.MeasurementError as err:
        print(f"trip: {err}", file=sys.stderr)
        sys.exit(1)
