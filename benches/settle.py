"""Settled-code bench: the code, growth at 250 mV, decay at 400 mV and I1/I0 at 300 mV.

The code comes from the model's search at the corner, with the rising trip of the transistor
detector measured first. The drain's DC, trough and crest are printed at both preloads and
at the trip at full code.
"""

import os
import sys

import model
import preload
import trip
import xo

# a kick alone leaves the gate dc at its rest level, and the class-c drop must then pass through
# r_b with lsout at its floor, which took 180 to 280 cycles; so the gate, lsout and the drain
# start at the model's class-c levels for the preload, after which the drain settled within about
# 20 cycles at tt (114 to 132 while the kick still moved xin's and xout's dc). The window starts
# only once every cycle mean of the drain has stayed within 5 mV of the rest value, and a run that
# has not settled by SETTLE_CYCLES is repeated once with a longer lead
SETTLE_CYCLES = 60
# at 400 mV the class-C gate level lies under the servo's floor, and the drain settled after 88 to
# 129 cycles at tt and ss_1p08v_0c (extracted core and DAC), so that run starts with a longer lead
SETTLE_CYCLES_400 = 160
LONGEST_SETTLE = 500
MEASURE_CYCLES = 100
DRAIN_TOLERANCE = 5e-3


def settle_lead(settled, lead, longest=LONGEST_SETTLE):
    """Lead for a repeated run, 100 cycles past where the drain settled, or None if it would exceed longest."""
    lead = max(lead, 100 * (settled // 100 + 2))
    return lead if lead <= longest else None


def envelope_run(corner, name, code, amplitude, per_volt, measure, oscillator, top, first_lead=SETTLE_CYCLES):
    try:
        gate_dc = oscillator.operating(code, amplitude)[0]
    except model.gm.ModelError as err:
        raise xo.MeasurementError(f"{name}: no class-c gate level from the model ({err})") from err
    print(f"gate_dc_model_{name}_v = {gate_dc:.4f}")
    initial = preload.bias_preload(gate_dc)
    lead = first_lead
    while True:
        time, wave = preload.run(corner, name, code, amplitude / per_volt, lead + measure + 1, initial=initial,
                                 top=top)
        start = lead * xo.PERIOD
        settled = xo.settled_cycle(time, wave["xout"], start, measure, DRAIN_TOLERANCE)
        if settled <= lead:
            break
        longer = settle_lead(settled, lead)
        if longer is None or lead > first_lead:
            raise xo.MeasurementError(f"{name}: the drain is still more than {DRAIN_TOLERANCE * 1e3:.0f} mV off "
                                      f"its rest value at cycle {settled}, after {lead} settling cycles")
        print(f"drain_unsettled_cycle_{name} = {settled}")
        lead = longer
    print(f"drain_settled_cycle_{name} = {settled}")
    print(f"settle_cycles_{name} = {lead}")
    change, mean = xo.envelope_change(time, wave["gate"], start, measure)
    return change, mean, time, wave, start


def print_levels(label, time, wave, start, cycles):
    stop = start + cycles * xo.PERIOD
    trough, crest = xo.extremes(time, wave["xout"], start, cycles)
    print(f"drain_{label}_v = {xo.average(time, wave['xout'], start, stop):.4f}")
    print(f"drain_trough_{label}_v = {trough:.4f}")
    print(f"drain_crest_{label}_v = {crest:.4f}")
    print(f"gate_dc_{label}_v = {xo.average(time, wave['gate'], start, stop):.4f}")
    print(f"shift_{label}_v = {xo.average(time, wave['shift'], start, stop):.4f}")
    return trough, crest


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
    corner_model = model.corner_model(os.environ)
    code = corner_model.search(trip_gate, release=release_gate).code
    print(f"code = {code}")
    oscillator = corner_model.oscillator

    # the squarer's output stages switch on every cycle and only load the supply, so the envelope
    # runs keep its input stage alone, which took a quarter of the time at tt
    top = preload.squarer_input_file(corner, corner.folder)

    growth, mean, time, wave, start = envelope_run(corner, "grow_250", code, 0.250, per_volt, MEASURE_CYCLES, oscillator, top)
    print(f"gate_250_mv = {mean * 1e3:.2f}")
    print(f"growth_250_uv = {growth * 1e6:.3f}")
    print_levels("250", time, wave, start, MEASURE_CYCLES)

    change, mean, time, wave, start = envelope_run(corner, "decay_400", code, 0.400, per_volt, MEASURE_CYCLES, oscillator, top,
                                                   SETTLE_CYCLES_400)
    print(f"gate_400_mv = {mean * 1e3:.2f}")
    print(f"decay_400_uv = {-change * 1e6:.3f}")
    print_levels("400", time, wave, start, MEASURE_CYCLES)

    _, mean, time, wave, start = envelope_run(corner, "drive_300", code, 0.300, per_volt, 20, oscillator, top)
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
