"""Output duty cycle and squarer current of the whole circuit, preloaded near the settled amplitude."""

import os
import sys
from pathlib import Path

import numpy as np

import model
import preload
import xo

ROOT = Path(__file__).resolve().parents[1]
CODE = 18
GATE_AMPLITUDE = 0.290
AMPLITUDE_WINDOW = (0.250, 0.400)
# xin's dc settled within two cycles of the kick and the drain within about 20 (tt)
SETTLE_CYCLES = 40
MEASURE_CYCLES = 12
SAVED = ["clk_out", "gate", "xin", "xout", "squarer"]
PROBES = ["v(clk_out)", "v(xdut.xcore.gate)", "v(xin)", "v(xout)", "i(v.xdut.vsquarer)"]


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise xo.MeasurementError(f"'{old.strip()}' is not found exactly once")
    return text.replace(old, new)


def metered_top(text):
    """Top netlist renamed gatxo_metered, with the squarer fed through its own 0 V ammeter."""
    text = replace_once(text, ".subckt gatxo ", ".subckt gatxo_metered ")
    text = replace_once(text, ".ends gatxo\n", ".ends gatxo_metered\n")
    return replace_once(text, " vdd vss gatxo_squarer\n",
                        " vdd_squarer vss gatxo_squarer\nVsquarer vdd vdd_squarer 0\n")


def metered_deck(corner, vcm, cycles, initial=""):
    top = corner.folder / "gatxo_metered.spice"
    top.write_text(metered_top((ROOT / "spice/gatxo.spice").read_text()))
    text = preload.deck(corner, CODE, vcm, cycles, initial=initial)
    text = replace_once(text, f".include {ROOT}/spice/gatxo.spice\n", f".include {top}\n")
    text = replace_once(text, " valid gatxo\n", " valid gatxo_metered\n")
    probes = " ".join(preload.probes(corner))
    text = replace_once(text, f".save {probes}\n", f".save {' '.join(PROBES)}\n")
    return replace_once(text, f"wrdata run.dat {probes}\n", f"wrdata run.dat {' '.join(PROBES)}\n")


def whole_cycles(time, clock, level, start, cycles):
    rise = xo.crossings(time, clock, level, True)
    rise = rise[rise >= start]
    if len(rise) < cycles + 1:
        raise xo.MeasurementError(f"{len(rise) - 1} whole clock cycles after {start:g} s, {cycles} needed")
    return rise[0], rise[cycles]


def main():
    corner = preload.Corner()

    drift, _ = preload.lc_drift(corner)
    print(f"lc_drift_uv = {drift * 1e6:.3f}")
    if drift > 10e-6:
        raise xo.MeasurementError(f"integration adds {drift * 1e6:.1f} uV per 100 cycles, more than 10")

    per_volt = preload.kick_per_volt(corner, CODE)
    # a kick alone from the rest bias pulled xin's dc 110 mV low for over 100 cycles at
    # ss_1p08v_0c, which moves the duty cycle, so the bias starts at the model's class-c level
    try:
        gate_dc = model.corner_model(os.environ).oscillator.operating(CODE, GATE_AMPLITUDE)[0]
    except model.gm.ModelError as err:
        raise xo.MeasurementError(f"no class-c gate level from the model ({err})") from err
    print(f"gate_dc_model_v = {gate_dc:.4f}")
    folder = corner.folder / "duty"
    cycles = SETTLE_CYCLES + MEASURE_CYCLES + 3
    xo.run_ngspice(metered_deck(corner, GATE_AMPLITUDE / per_volt, cycles, preload.bias_preload(gate_dc)),
                   folder, "run")
    time, wave = xo.read_wrdata(folder / "run.dat", SAVED)

    level = corner.vdd / 2
    first, last = whole_cycles(time, wave["clk_out"], level, SETTLE_CYCLES * xo.PERIOD, MEASURE_CYCLES)
    keep = time <= last + xo.PERIOD / 4
    duty, duty_min, duty_max = xo.duty_cycle(time[keep], wave["clk_out"][keep], level, first)
    gate = xo.cycle_amplitudes(time, wave["gate"], first, MEASURE_CYCLES).mean()
    xin = xo.cycle_amplitudes(time, wave["xin"], first, MEASURE_CYCLES).mean()
    squarer = xo.average(time, wave["squarer"], first, last)

    print(f"code = {CODE}")
    print(f"duty_pct = {duty:.3f}")
    print(f"duty_min_pct = {duty_min:.3f}")
    print(f"duty_max_pct = {duty_max:.3f}")
    print(f"gate_mv = {gate * 1e3:.2f}")
    print(f"xin_mv = {xin * 1e3:.2f}")
    print(f"drain_v = {xo.average(time, wave['xout'], first, last):.4f}")
    print(f"squarer_na = {squarer * 1e9:.2f}")

    low, high = AMPLITUDE_WINDOW
    if not low <= gate <= high:
        raise xo.MeasurementError(f"gate amplitude {gate * 1e3:.1f} mV lies outside "
                                  f"{low * 1e3:.0f}..{high * 1e3:.0f} mV")


if __name__ == "__main__":
    try:
        main()
    except xo.MeasurementError as err:
        print(f"duty: {err}", file=sys.stderr)
        sys.exit(1)
