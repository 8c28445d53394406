"""Measurements and ngspice runs shared by the GATXO command benches."""

import os
import shutil
import subprocess
from pathlib import Path

import numpy as np

F_XTAL = 32768.0
PERIOD = 1.0 / F_XTAL


class MeasurementError(RuntimeError):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no waveform file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as err:
        raise MeasurementError(f"{path}: unreadable waveform ({err})") from err
    if data.shape[0] < 2 or data.shape[1] != len(names) + 1:
        raise MeasurementError(f"{path}: expected {len(names) + 1} columns, found {data.shape[1]}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: waveform holds nan or inf")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time is not monotonic")
    return time, {name: data[:, index + 1] for index, name in enumerate(names)}


def _window(time, start, cycles, period):
    stop = start + cycles * period
    if start < time[0] or stop > time[-1] + 1e-3 * period:
        raise MeasurementError(f"window {start:g}..{stop:g} s lies outside the run {time[0]:g}..{time[-1]:g} s")
    return stop


def _uniform(time, value, start, stop, points):
    grid = np.linspace(start, stop, points, endpoint=False)
    return grid, np.interp(grid, time, value)


def cycle_amplitudes(time, value, start, cycles, period=PERIOD, points=512):
    """Fundamental amplitude of each cycle between rising mid-level crossings.

    Cycles run from crossing to crossing, so an oscillator a few hertz off the
    nominal frequency gives no ripple in the envelope.
    """
    stop = _window(time, start, cycles, period)
    keep = (time >= start) & (time <= min(stop + period, time[-1]))
    level = float(np.mean(value[keep]))
    rise = crossings(time, value, level, True)
    rise = rise[rise >= start]
    if len(rise) < cycles + 1:
        raise MeasurementError(f"{len(rise) - 1} whole cycles after {start:g} s, {cycles} needed")
    amplitudes = []
    for t0, t1 in zip(rise[:cycles], rise[1:cycles + 1]):
        grid, samples = _uniform(time, value, t0, t1, points)
        phase = np.exp(-2j * np.pi * (grid - t0) / (t1 - t0))
        amplitudes.append(2 * abs(np.mean(samples * phase)))
    return np.array(amplitudes)


def envelope_change(time, value, start, cycles, period=PERIOD):
    """Rise of the fundamental amplitude over the window, from a straight-line fit."""
    if cycles < 4:
        raise MeasurementError("an envelope fit needs at least 4 cycles")
    amplitudes = cycle_amplitudes(time, value, start, cycles, period)
    slope, _ = np.polyfit(np.arange(cycles), amplitudes, 1)
    return slope * cycles, float(np.mean(amplitudes))


def fundamental_and_dc(time, value, start, cycles, period=PERIOD, points_per_cycle=1024):
    """DC and fundamental amplitude of a periodic waveform over whole cycles."""
    stop = _window(time, start, cycles, period)
    grid, samples = _uniform(time, value, start, stop, cycles * points_per_cycle)
    phase = np.exp(-2j * np.pi * (grid - start) / period)
    return float(np.mean(samples)), float(2 * abs(np.mean(samples * phase)))


def fundamental_to_dc(time, current, start, cycles, period=PERIOD):
    dc, first = fundamental_and_dc(time, current, start, cycles, period)
    if dc <= 0:
        raise MeasurementError(f"mean current {dc:g} A is not positive")
    return first / dc


def average(time, value, start, stop):
    """Time average by trapezoidal integration."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"average window {start:g}..{stop:g} s lies outside the run")
    keep = (time > start) & (time < stop)
    t = np.concatenate(([start], time[keep], [stop]))
    v = np.interp(t, time, value)
    return float(np.trapezoid(v, t) / (stop - start))


def settled_cycle(time, value, start, cycles, tolerance, period=PERIOD):
    """First whole cycle of the run from which every cycle mean up to the window's end lies within
    tolerance of the mean over the window's last tenth."""
    stop = _window(time, start, cycles, period)
    reference = average(time, value, stop - max(1, cycles // 10) * period, stop)
    count = int(round((stop - time[0]) / period))
    ends = time[0] + period * np.arange(1, count + 1)
    means = np.array([average(time, value, end - period, end) for end in ends])
    outside = np.nonzero(np.abs(means - reference) > tolerance)[0]
    return 0 if len(outside) == 0 else int(outside[-1]) + 1


def extremes(time, value, start, cycles, period=PERIOD):
    """Lowest and highest value over whole cycles from start."""
    stop = _window(time, start, cycles, period)
    keep = (time >= start) & (time <= stop)
    return float(np.min(value[keep])), float(np.max(value[keep]))


def crossings(time, value, level, rising):
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if rising:
        index = index[above[index + 1]]
    else:
        index = index[~above[index + 1]]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def duty_cycle(time, value, level, start):
    """High share of whole periods after start, from rising edge to rising edge."""
    rise = crossings(time, value, level, True)
    fall = crossings(time, value, level, False)
    rise = rise[rise >= start]
    if len(rise) < 3:
        raise MeasurementError(f"only {len(rise)} rising edges after {start:g} s")
    shares = []
    for first, second in zip(rise[:-1], rise[1:]):
        falls = fall[(fall > first) & (fall < second)]
        if len(falls) != 1:
            raise MeasurementError(f"{len(falls)} falling edges in the period at {first:g} s")
        shares.append((falls[0] - first) / (second - first))
    return 100 * float(np.mean(shares)), 100 * float(np.min(shares)), 100 * float(np.max(shares))


def highest_true(predicate, low, high):
    """Highest integer in low..high where a monotonic predicate holds (true below, false above)."""
    if low > high:
        raise ValueError("empty range")
    if not predicate(low):
        return None
    while low < high:
        middle = (low + high + 1) // 2
        if predicate(middle):
            low = middle
        else:
            high = middle - 1
    return low


def worst(values, sense):
    """The value that is worst against a min or a max bound."""
    if not values:
        raise MeasurementError("no values to judge")
    return min(values) if sense == "min" else max(values)


def run_ngspice(deck_text, folder, name, timeout_cycles=None):
    """Write a deck in folder, run ngspice on one thread, return its log; a failed run raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    shutil.copy(kit / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    environment = dict(os.environ, PDK_ROOT=str(kit.parent), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if line.lower().startswith("error") or "timestep too small" in line.lower()
           or "simulation(s) aborted" in line.lower()]
    if result.returncode != 0 or bad:
        raise MeasurementError(f"ngspice failed on {deck} ({result.returncode}): {' '.join(bad[:3])}")
    return log


def run_stepped(make_deck, points_list, folder, name, say=print):
    """Run the deck that make_deck(points) gives, with more points a cycle after a stalled step."""
    for points in points_list:
        try:
            return run_ngspice(make_deck(points), folder, name)
        except MeasurementError as err:
            if "timestep too small" not in str(err).lower() or points == points_list[-1]:
                raise
            say(f"{Path(folder).name}: time step stalled at {points} points a cycle, rerun with more")
    raise MeasurementError("no points a cycle to run with")


def measured(log, name):
    """Value of a 'name = number' line in an ngspice log; a missing or failed one raises."""
    found = None
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() == name:
            try:
                found = float(parts[1].split()[0])
            except (ValueError, IndexError) as err:
                raise MeasurementError(f"{name}: unreadable value in '{line.strip()}'") from err
    if found is None:
        raise MeasurementError(f"{name}: not in the log")
    return found


def _subckt_instances(text, cell):
    """Instance lines of one subcircuit, continuations joined, as (name, words)."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    inside, found, instances = False, False, []
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside, found = True, True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and keyword.startswith("x"):
            instances.append((words[0].lower(), [word.lower() for word in words[1:] if "=" not in word]))
    if not found:
        raise MeasurementError(f"no subcircuit {cell}")
    return instances


def device_name(netlist, schematic, cell, instance):
    """Name and model of a kit MOS of a schematic, in a netlist that may be the cell's extraction.

    An extraction renames its devices and may swap drain and source, so the device is found
    there by its terminals and its model, which must match exactly one device. The kit's PSP
    model gives ids in the channel's own direction, so a swap leaves its sign alone.
    """
    def read(file):
        file = Path(file)
        if not file.is_file():
            raise MeasurementError(f"{file}: no netlist")
        return file.read_text()

    wanted = dict(_subckt_instances(read(schematic), cell)).get(instance.lower())
    if wanted is None or len(wanted) < 5:
        raise MeasurementError(f"no MOS {instance} in {cell} of {schematic}")
    (drain, gate, source, bulk), model = wanted[:4], wanted[4]
    simulated = _subckt_instances(read(netlist), cell)
    found = [name for name, words in simulated if name == instance.lower()]
    if not found:
        found = [name for name, words in simulated
                 if words[:5] in ([drain, gate, source, bulk, model], [source, gate, drain, bulk, model])]
    if len(found) != 1:
        raise MeasurementError(f"{len(found)} devices of {cell} in {netlist} match {instance} "
                               f"({drain} {gate} {source} {bulk} {model})")
    return found[0], model


def device_probe(netlist, schematic, cell, instance, path, quantity="ids"):
    """ngspice probe of a kit MOS of a schematic, found as device_name finds it."""
    name, model = device_name(netlist, schematic, cell, instance)
    return f"@n.{path}.{name}.n{model}[{quantity}]"
