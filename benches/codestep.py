"""Code steps of the whole core at the detector's trip amplitude, with the drain's DC response.

The crystal starts at the trip with full code and the boost, as at the first trip, and the bias
at the model's class-C level for that state. valid then rises, which releases the boost, with
the code going from 31 to 30 on the same edge, as the logic does. Once the drain has settled
the search's next step follows (30 to 29). The drain's mean over each crystal cycle gives the
excursion from its final value and the cycles it takes to stay within a band of it.

The deck holds the core, the DAC, the enabled detector, comparator and ladder, and the squarer's
input stage, which loads xin as the whole squarer does; its output stages, whose edges cost three
quarters of the run time, are left out.
"""

import os
import sys

import numpy as np

import model
import preload
import step_response
import trip
import xo

# the drain came within 5 mV of its rest value about 35 cycles after the class-c preload at tt,
# and still moved by 2 mV a cycle after 50 at ss_1p08v_0c, where it started at 0.21 V; after the
# boost release it settled in 113 to 165 cycles and rang once at ss_1p08v_0c, so each window
# less HOLD_CYCLES bounds the count that it can show, and a longer count fails the run
LEAD_CYCLES = 120
RELEASE_CYCLES = 240
STEP_CYCLES = 120
FINAL_CYCLES = 20
# the band is the settle bench's, within which a preloaded drain counts as at rest
BAND = 5e-3
HOLD_CYCLES = FINAL_CYCLES + 20
EDGE = 5e-9
# xtal_kick's default kick time
KICK_START = 1e-6
CODES = (31, 30, 29)

# 64 points a cycle and a reltol of 1e-3 gave the cycle means of 128 points within 1 mV, apart from
# 4 mV in the first cycle after the code step, in 55% of the time; the lossless tank check
# bounds the envelope at these settings
POINTS_PER_CYCLE = 64
RETRY_POINTS = (POINTS_PER_CYCLE, 128)
OPTIONS = preload.OPTIONS.replace("reltol=1e-4", "reltol=1e-3")


def inputs(vdd, release, step, codes=CODES, edge=EDGE):
    """valid rising at release, and the code moving through codes at release and at step."""
    lines = [f"Xvalid valid 0 level_steps v0=0 v1={vdd} v2={vdd} t1={release:.9g} t2={step:.9g} tr={edge:g}"]
    for bit in range(4, -1, -1):
        levels = [vdd if code >> bit & 1 else 0 for code in codes]
        lines.append(f"Xc{bit} code{bit} 0 level_steps v0={levels[0]} v1={levels[1]} v2={levels[2]} "
                     f"t1={release:.9g} t2={step:.9g} tr={edge:g}")
    return "\n".join(lines)


def response(label, time, drain, start, cycles):
    """Print the drain's DC response to a step at start; the excursion and the settling count."""
    means = step_response.cycle_means(time, drain, start, cycles)
    final, drift = step_response.final_value(means, FINAL_CYCLES)
    excursion, sign, at = step_response.overshoot(means, final)
    settled = step_response.settle_cycles(means, final, BAND, HOLD_CYCLES)
    trough, crest = xo.extremes(time, drain, start, cycles)
    print(f"{label}_final_v = {final:.4f}")
    print(f"{label}_final_drift_mv = {drift * 1e3:.3f}")
    print(f"{label}_mean_min_v = {means.min():.4f}")
    print(f"{label}_mean_max_v = {means.max():.4f}")
    print(f"{label}_overshoot_mv = {excursion * 1e3:.2f}")
    print(f"{label}_overshoot_sign = {sign}")
    print(f"{label}_overshoot_cycle = {at}")
    print(f"{label}_settle_cycles = {settled}")
    print(f"{label}_trough_v = {trough:.4f}")
    print(f"{label}_crest_v = {crest:.4f}")
    if abs(drift) > BAND / 2:
        raise xo.MeasurementError(f"{label}: the drain still moves by {drift * 1e3:.1f} mV over the last "
                                  f"{FINAL_CYCLES} cycles")


def main():
    corner = preload.Corner()
    if "reltol=1e-3" not in OPTIONS:
        raise xo.MeasurementError("the preloaded runs' options hold no reltol=1e-4 to loosen")
    drift, _ = preload.lc_drift(corner, options=OPTIONS, points=POINTS_PER_CYCLE)
    print(f"lc_drift_uv = {drift * 1e6:.3f}")
    if drift > 10e-6:
        raise xo.MeasurementError(f"integration adds {drift * 1e6:.1f} uV per 100 cycles, more than 10")

    per_volt, gate_over_xin = preload.kick(corner)
    trip_gate = trip.rise(corner) * gate_over_xin
    print(f"trip_gate_mv = {trip_gate * 1e3:.2f}")

    oscillator = model.corner_model(os.environ).oscillator
    state = model.gm.BOOST if model.gm.BOOST in oscillator.dac_current else 31
    try:
        gate_dc = oscillator.operating(state, trip_gate)[0]
    except model.gm.ModelError as err:
        raise xo.MeasurementError(f"no class-c gate level from the model ({err})") from err
    print(f"gate_dc_model_v = {gate_dc:.4f}")

    # steps land on a whole cycle from the kick, and each window starts there
    release = KICK_START + LEAD_CYCLES * xo.PERIOD
    step = release + RELEASE_CYCLES * xo.PERIOD
    cycles = LEAD_CYCLES + RELEASE_CYCLES + STEP_CYCLES
    folder = corner.folder / "codestep"
    folder.mkdir(parents=True, exist_ok=True)
    top = preload.squarer_input_file(corner, folder)
    drive = inputs(corner.vdd, release, step)
    xo.run_stepped(lambda points: preload.deck(corner, CODES[0], trip_gate / per_volt, cycles, det_en=1,
                                               points=points, initial=preload.bias_preload(gate_dc),
                                               inputs=drive, top=top, options=OPTIONS),
                   RETRY_POINTS, folder, "run")
    time, wave = xo.read_wrdata(folder / "run.dat", preload.SAVED)
    step_response.check_end(time, (cycles + 0.5) * xo.PERIOD)

    drain = wave["xout"]
    lead = step_response.cycle_means(time, drain, KICK_START, LEAD_CYCLES)
    rest, _ = step_response.final_value(lead, 10)
    print(f"drain_before_v = {rest:.4f}")
    step_response.settle_cycles(lead, rest, BAND, 10)
    for label, moment in (("before", release), ("release", step), ("end", time[-1] - 6 * xo.PERIOD)):
        amplitude = xo.cycle_amplitudes(time, wave["gate"], moment - 6 * xo.PERIOD, 5).mean()
        print(f"gate_{label}_mv = {amplitude * 1e3:.2f}")

    response("boost_release", time, drain, release, RELEASE_CYCLES)
    response("code_step", time, drain, step, STEP_CYCLES)


if __name__ == "__main__":
    try:
        main()
    except xo.MeasurementError as err:
        print(f"codestep: {err}", file=sys.stderr)
        sys.exit(1)
