"""Phase margin of the core's gate-bias loop at every code the search can set.

The loop is broken at the gate of M1: a large inductor keeps the gate at its
operating point and a large capacitor couples the test signal, so the return
v(gate) / v(test) is the loop transmission with every block still loading the
gate node. The crystal's motional arm is left out (only C0 remains), because
it acts only within a few hertz of 32.768 kHz, where the bias loop has long
fallen below unity gain; the crossing is checked to lie below 10 kHz. The
detector is enabled, as it is while the search steps the code.
"""

import re
import sys
from pathlib import Path

import numpy as np

import preload
import xo

ROOT = Path(__file__).resolve().parents[1]
MIN_CODE = 16
LOWEST_HZ = 0.01
NEAR_CRYSTAL_HZ = 10e3


def broken_netlist(text, name="xm1"):
    """The netlist with the loop broken at M1's gate, M1 taken by its name there."""
    line = re.compile(rf"^{re.escape(name)} xout gate vss vss sg13_lv_nmos\b", re.I | re.M)
    if len(line.findall(text)) != 1:
        raise xo.MeasurementError("M1 of gatxo_core not found once in the netlist")
    return line.sub("Lbreak gate m1g 1e12\nCbreak m1g test 1\nVtest test 0 dc 0 ac 1\n"
                    f"{name} xout m1g vss vss sg13_lv_nmos", text)


def deck(corner, netlist, code, nodeset="", detector=True, analysis="op", options="", boost=False):
    return f"""GATXO bias-loop transmission at code {code}{" with the boost" if boost else ""}
.include {corner.header}
.include {netlist}
.include {ROOT}/spice/gatxo.spice
.include {ROOT}/benches/parts.spice

Vdd vdd_src 0 {{vdd}}
Rdd vdd_src vdd 10
Cdd vdd 0 1n
Xref vref 0 reference v={{vref}}
Xiref iref 0 isink i={{iref}}
{preload.code_levels(code, corner.vdd)}
Xen det_en 0 level v={corner.vdd if detector else 0}
Xvalid valid 0 level v={0 if boost else corner.vdd}
Xdut vdd 0 xin xout vref iref clk_out det det_en code4 code3 code2 code1 code0 valid gatxo
Cclk clk_out 0 100f
Cdet det 0 5f
Xpins xin xout 0 pins
C0 xin xout 1.5p

{nodeset}
.options num_threads=1{options}
.control
set wr_singlescale
{ANALYSES[analysis]}
.endc
.end
"""


# the ac analysis solves its own operating point and, from the code above's seed, fell back to a
# transient one at some codes where the op command converged, so it runs in a second deck seeded
# with the op's own solution
# the closed loop's rest state seeds the broken loop's; where Newton, gmin and source stepping
# fail on it, ngspice falls back to a transient, and 50 ms of that, five times the core's start-up
# limit, ends at rest where the default 10 us did not
OPTRAN_S = 50e-3
# that transient stalls its step at the supply node at some codes, at one setting and not another
# (design note on the bias loop's operating point), so each seed is tried at these in turn
REST_ATTEMPTS = [("", "rest"), (" reltol=1e-4", "rest"), ("", "rest_fine")]
ANALYSES = {
    "rest": f"optran 1 1 1 10u {OPTRAN_S:g} 0\nop\nprint all > op.txt",
    "rest_fine": f"optran 1 1 1 1u {OPTRAN_S:g} 0\nop\nprint all > op.txt",
    "op": "op\nprint all > op.txt",
    "ac": f"ac dec 40 {LOWEST_HZ:g} 1meg\nlet loop = v(xdut.xcore.gate) / v(xdut.xcore.test)\n"
          "wrdata loop.dat real(loop) imag(loop)",
}


def read_operating_point(path):
    """Node voltages of an ngspice 'print all' of an operating point."""
    path = Path(path)
    if not path.is_file():
        raise xo.MeasurementError(f"{path}: no operating point")
    values = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        try:
            values[match.group(1)] = float(match.group(2))
        except (AttributeError, ValueError) as err:
            raise xo.MeasurementError(f"{path}: unreadable line '{line}'") from err
    if not values:
        raise xo.MeasurementError(f"{path}: empty operating point")
    return values


def nodeset(values):
    """A .nodeset of every node voltage; branch currents and device-internal nodes are left out."""
    return "\n".join(f".nodeset v({name})={value:.9g}" for name, value in values.items() if "#" not in name)


def rest_state(log, values, code):
    """Fail unless the operating point is a DC solution."""
    # ngspice falls back to a short transient when Newton, gmin and source stepping all fail,
    # and hands its last point to the ac run; with time constants of ms that point is no rest state
    if "transient op" in log.lower():
        raise xo.MeasurementError(f"code {code}: no DC operating point, ngspice fell back to a transient")
    gate, m1g = values.get("xdut.xcore.gate"), values.get("xdut.xcore.m1g")
    if gate is None or m1g is None:
        raise xo.MeasurementError(f"code {code}: gate or m1g missing from the operating point")
    if abs(gate - m1g) > 1e-3:
        raise xo.MeasurementError(f"code {code}: {1e3 * (gate - m1g):.1f} mV across the break inductor")


def checked(frequency, loop):
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop.shape or len(frequency) < 10:
        raise xo.MeasurementError("frequency and loop must be equal 1-D arrays of 10 points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise xo.MeasurementError("frequency or loop holds nan or inf")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise xo.MeasurementError("frequency must be positive and rising")
    if np.any(loop == 0):
        raise xo.MeasurementError("loop is zero at some frequency")
    return frequency, loop


def phase_margin(frequency, loop):
    """Smallest margin over the unity crossings of a negative-feedback loop, and its crossing.

    loop is the return v(gate) / v(test), the negative of the loop gain.
    """
    frequency, loop = checked(frequency, loop)
    gain = -loop
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise xo.MeasurementError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:g} Hz, no crossing")
    if magnitude[-1] >= 1:
        raise xo.MeasurementError("loop gain never falls below 1")

    # feedback sign at the bottom of the sweep, where the gain is largest
    # a minimum-phase loop with negative feedback lags by about 90 deg for each decade per decade
    # of its gain's slope, so 0 for a finite gain and 90 for an integrator; positive feedback is 180 deg off
    bottom = frequency <= 2 * frequency[0]
    if np.count_nonzero(bottom) < 3:
        raise xo.MeasurementError("fewer than 3 points in the lowest octave")
    slope = np.polyfit(np.log10(frequency[bottom]), np.log10(magnitude[bottom]), 1)[0]
    phase = np.unwrap(np.angle(gain))
    expected = np.pi / 2 * slope
    low = np.mean(phase[bottom])
    turns = np.round((low - expected) / (2 * np.pi))
    phase -= 2 * np.pi * turns
    if abs(low - 2 * np.pi * turns - expected) > np.pi / 4:
        raise xo.MeasurementError(f"phase {np.degrees(phase[0]):.0f} deg at {frequency[0]:g} Hz with a slope of "
                                  f"{slope:.2f}, not negative feedback")

    # margin at each unity crossing
    level = np.log(magnitude)
    above = level >= 0
    margins = []
    for k in np.nonzero(above[:-1] != above[1:])[0]:
        share = level[k] / (level[k] - level[k + 1])
        crossing = float(np.exp(np.log(frequency[k]) + share * np.log(frequency[k + 1] / frequency[k])))
        phase_at = phase[k] + share * (phase[k + 1] - phase[k])
        margins.append((180.0 + float(np.degrees(phase_at)), crossing))
    return min(margins)


def first_solution(make_deck, seeds, folder, name, accept):
    """What accept(log, folder) returns for the first seed whose run it accepts.

    accept raises MeasurementError for a run that must not be used; the error of every seed
    is reported when none is accepted.
    """
    failures = []
    for index, seed in enumerate(seeds):
        attempt = Path(folder) / f"seed_{index}"
        try:
            return accept(xo.run_ngspice(make_deck(seed), attempt, name), attempt)
        except xo.MeasurementError as err:
            failures.append(f"seed {index}: {err}")
    raise xo.MeasurementError("; ".join(failures))


def closed_state(log, folder):
    return read_operating_point(folder / "op.txt")


def broken_state(code):
    def accept(log, folder):
        values = read_operating_point(folder / "op.txt")
        rest_state(log, values, code)
        return values
    return accept


def loop_transmission(code):
    def accept(log, folder):
        if "transient op" in log.lower():
            raise xo.MeasurementError(f"code {code}: the ac analysis fell back to a transient operating point")
        frequency, wave = xo.read_wrdata(folder / "loop.dat", ["real", "imag"])
        return frequency, wave["real"] + 1j * wave["imag"]
    return accept


def main():
    corner = preload.Corner()
    netlist = corner.folder / "broken.spice"
    m1, _ = xo.device_name(corner.netlist, preload.CORE, "gatxo_core", "XM1")
    netlist.write_text(broken_netlist(Path(corner.netlist).read_text(), m1))

    # codes in the search's order, each seeded with the rest state of the code above and then
    # with its own closed loop's; from a zero start Newton, gmin and source stepping failed at
    # some codes with the detector on, and from the code above's seed Newton diverged at others
    # (code 25 at tt with the drain servo), so each solve falls back to a zero start
    margins, crossings, rest = {}, {}, ""
    for code, boost in [(31, True)] + [(code, False) for code in range(31, MIN_CODE - 1, -1)]:
        label = "boost" if boost else f"code_{code}"
        folder = corner.folder / label
        seeds = [(seed, options, analysis) for options, analysis in REST_ATTEMPTS
                 for seed in ([rest, ""] if rest else [""])]
        closed = first_solution(lambda seed: deck(corner, corner.netlist, code, seed[0], analysis=seed[2],
                                                  options=seed[1], boost=boost),
                                seeds, folder / "rest", "rest", closed_state)
        rest = nodeset(closed)
        seed = rest + f"\n.nodeset v(xdut.xcore.m1g)={closed['xdut.xcore.gate']:.9g}"
        values = first_solution(lambda seed: deck(corner, netlist, code, seed, boost=boost), [seed, ""],
                                folder / "op", "op", broken_state(code))
        frequency, loop = first_solution(lambda seed: deck(corner, netlist, code, seed, analysis="ac", boost=boost),
                                         [nodeset(values), ""], folder / "ac", "run", loop_transmission(code))
        margin, crossing = phase_margin(frequency, loop)
        if crossing > NEAR_CRYSTAL_HZ:
            raise xo.MeasurementError(f"{label}: crossing at {crossing:.0f} Hz, near the crystal")
        margins[label], crossings[label] = margin, crossing
        print(f"drain_{label}_v = {values['xout']:.4f}")
        print(f"margin_{label}_deg = {margin:.2f}")
        print(f"crossing_{label}_hz = {crossing:.1f}")

    worst = min(margins, key=margins.get)
    print(f"worst_code = {31 if worst == 'boost' else int(worst.split('_')[1])}")
    print(f"worst_with_boost = {int(worst == 'boost')}")
    print(f"worst_crossing_hz = {crossings[worst]:.1f}")
    print(f"phase_margin_deg = {margins[worst]:.2f}")


if __name__ == "__main__":
    try:
        main()
    except xo.MeasurementError as err:
        print(f"biasloop: {err}", file=sys.stderr)
        sys.exit(1)
