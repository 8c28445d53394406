"""The drain's DC after a step of the DAC, from its mean over each crystal cycle."""

import numpy as np

import xo

MIN_POINTS_PER_CYCLE = 16


def cycle_means(time, value, start, cycles, period=xo.PERIOD):
    """Mean of value over each of cycles whole periods from start, by trapezoidal integration."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise xo.MeasurementError("time and value must be equal 1-D arrays of 2 points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise xo.MeasurementError("time or value holds nan or inf")
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise xo.MeasurementError("time must not fall, and must rise over the run")
    if cycles < 1:
        raise xo.MeasurementError(f"{cycles} cycles asked for")
    stop = start + cycles * period
    if start < time[0] or stop > time[-1] + 1e-6 * period:
        raise xo.MeasurementError(f"cycles {start:.6g}..{stop:.6g} s lie outside the run "
                                  f"{time[0]:.6g}..{time[-1]:.6g} s")
    stop = min(stop, time[-1])

    # cumulative integral, read at the cycle boundaries
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    bounds = np.minimum(start + period * np.arange(cycles + 1), stop)
    counts = np.diff(np.searchsorted(time, bounds))
    if np.any(counts < MIN_POINTS_PER_CYCLE):
        sparse = int(np.argmax(counts < MIN_POINTS_PER_CYCLE))
        raise xo.MeasurementError(f"cycle {sparse} holds {counts[sparse]} points, "
                                  f"fewer than {MIN_POINTS_PER_CYCLE}")
    levels = np.interp(bounds, time, value)
    before = np.searchsorted(time, bounds, side="right") - 1
    before = np.clip(before, 0, len(time) - 1)
    partial = (bounds - time[before]) * (value[before] + levels) / 2
    integral = area[before] + partial
    return np.diff(integral) / np.diff(bounds)


def final_value(means, tail):
    """Mean of the last tail cycle means, and their spread from first half to second half."""
    means = np.asarray(means, dtype=float)
    if tail < 2 or len(means) < 2 * tail:
        raise xo.MeasurementError(f"{len(means)} cycle means, a tail of {tail} needs {2 * tail} or more")
    last = means[-tail:]
    half = tail // 2
    return float(np.mean(last)), float(np.mean(last[half:]) - np.mean(last[:half]))


def overshoot(means, final):
    """Largest excursion of the cycle means from the final value, in volts, and its sign.

    A PI servo brings the drain back to where it started, so the step is a disturbance and
    its excursion may go either way.
    """
    means = np.asarray(means, dtype=float)
    if len(means) == 0:
        raise xo.MeasurementError("no cycle means")
    deviation = means - final
    worst = int(np.argmax(np.abs(deviation)))
    return float(abs(deviation[worst])), int(np.sign(deviation[worst])), worst


def settle_cycles(means, final, band, hold):
    """Cycles from the step until every later cycle mean lies within band of the final value.

    The last hold cycles must all lie inside the band, or the run is too short to tell.
    """
    means = np.asarray(means, dtype=float)
    if band <= 0:
        raise xo.MeasurementError(f"band {band:g} V is not positive")
    outside = np.nonzero(np.abs(means - final) > band)[0]
    settled = 0 if len(outside) == 0 else int(outside[-1]) + 1
    if settled > len(means) - hold:
        raise xo.MeasurementError(f"the drain left the {band * 1e3:.1f} mV band at cycle {settled - 1} "
                                  f"of {len(means)}, fewer than {hold} cycles before the end")
    return settled


def check_end(time, stop, name="run"):
    """Fail a run whose last point lies short of its stop time."""
    if len(time) == 0 or time[-1] < stop * (1 - 1e-4):
        end = time[-1] if len(time) else 0.0
        raise xo.MeasurementError(f"the {name} ended at {end:.6g} s, short of {stop:.6g} s")
