"""Settled-code bench: the code, growth at 250 mV, decay at 400 mV and I1/I0 at 300 mV.

The code comes from the model's search at the corner, with the rising trip of the transistor
detector measured first.
"""

import os
import sys

import model
import preload
import trip
import xo

SETTLE_CYCLES = 120
MEASURE_CYCLES = 100


def envelope_run(corner, name, code, amplitude, per_volt, measure):
    time, wave = preload.run(corner, name, code, amplitude / per_volt, SETTLE_CYCLES + measure + 1)
    start = SETTLE_CYCLES * xo.PERIOD
    change, mean = xo.envelope_change(time, wave["gate"], start, measure)
    return change, mean, time, wave, start


def main():
    corner = preload.Corner()

    drift, _ = preload.lc_drift(corner)
    print(f"lc_drift_uv = {drift * 1e6:.3f}")
    if drift > 10e-6:
        raise xo.MeasurementError(f"integration adds {drift * 1e6:.1f} uV per 100 cycles, more than 10")

    per_volt, gate_over_xin = preload.kick(corner)
    trip_xin = trip.rise(corner)
    trip_gate = trip_xin * gate_over_xin
    print(f"trip_gate_mv = {trip_gate * 1e3:.2f}")
    fall = trip.ramp(corner, "ramp_down", trip.ramp_points(trip_xin, trip.FALL), False)
    release_gate = fall["amplitude"] * gate_over_xin
    print(f"release_gate_mv = {release_gate * 1e3:.2f}")
    code = model.settled_code(os.environ, trip_gate, release_gate)
    print(f"code = {code}")

    growth, mean, time, wave, start = envelope_run(corner, "grow_250", code, 0.250, per_volt, MEASURE_CYCLES)
    print(f"gate_250_mv = {mean * 1e3:.2f}")
    print(f"growth_250_uv = {growth * 1e6:.3f}")
    stop = start + MEASURE_CYCLES * xo.PERIOD
    print(f"shift_250_v = {xo.average(time, wave['shift'], start, stop):.4f}")
    print(f"drain_250_v = {xo.average(time, wave['xout'], start, stop):.4f}")

    change, mean, time, wave, start = envelope_run(corner, "decay_400", code, 0.400, per_volt, MEASURE_CYCLES)
    print(f"gate_400_mv = {mean * 1e3:.2f}")
    print(f"decay_400_uv = {-change * 1e6:.3f}")
    stop = start + MEASURE_CYCLES * xo.PERIOD
    print(f"shift_400_v = {xo.average(time, wave['shift'], start, stop):.4f}")
    print(f"drain_400_v = {xo.average(time, wave['xout'], start, stop):.4f}")

    _, mean, time, wave, start = envelope_run(corner, "drive_300", code, 0.300, per_volt, 20)
    print(f"gate_300_mv = {mean * 1e3:.2f}")
    print(f"i1_over_i0 = {xo.fundamental_to_dc(time, wave['m1'], start, 20):.4f}")
    i0, i1 = xo.fundamental_and_dc(time, wave["m1"], start, 20)
    print(f"core_i0_na = {i0 * 1e9:.2f}")
    print(f"core_i1_na = {i1 * 1e9:.2f}")


if __name__ == "__main__":
    try:
        main()
    except xo.MeasurementError as err:
        print(f"settle: {err}", file=sys.stderr)
        sys.exit(1)
