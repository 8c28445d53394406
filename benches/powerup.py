"""Core bias settling after a supply ramp at full code, with the crystal at rest."""

import sys
from pathlib import Path

import numpy as np

import preload
import xo

ROOT = Path(__file__).resolve().parents[1]
RAMP = 100e-6
STOP = 30e-3
STEP = 1e-6
TOLERANCE = 10e-3
# the servo's supply current is the sum of its pmos devices on vdd
SERVO_PMOS = ["xpa", "xpo", "xpb", "xpc", "xxp", "xxd", "xbm"]
SAVED = ["xout", "gate", "shift", "xin", "follower", "m1"] + SERVO_PMOS


def device_currents(corner):
    """Probes of the follower's, M1's and the servo's pmos drain currents, as SAVED lists them."""
    return [xo.device_probe(corner.netlist, preload.CORE, "gatxo_core", "XF1", "xdut.xcore"),
            preload.m1_probe(corner.netlist)] + [
        xo.device_probe(corner.netlist, preload.CORE, "gatxo_core", name, "xdut.xcore") for name in SERVO_PMOS]


def saved_probes(corner):
    return ["v(xout)", "v(xdut.xcore.gate)", "v(xdut.xcore.lsout)", "v(xin)"] + device_currents(corner)


def deck(corner):
    probes = " ".join(saved_probes(corner))
    code = "\n".join(f"Rcode{bit} vdd code{bit} 1k" for bit in range(5))
    return f"""GATXO power-up at full code
.include {corner.header}
.include {corner.netlist}
.include {ROOT}/spice/gatxo.spice
.include {ROOT}/benches/parts.spice

Xsupply vdd 0 supply_ramp v={{vdd}} tr={RAMP:g}

* full code, boost and detector enabled, as after reset
{code}
Ren vdd det_en 1k
Rvalid valid 0 1k

* the system's reference and bias sink come up with the same supply
Vref_src vref_src 0 pwl(0 0 {RAMP:g} {{vref}})
Rref vref_src vref 20k
Cref vref 0 1p
Iref iref 0 pwl(0 0 {RAMP:g} {{iref}})
Rref_out iref 0 10g
Cref_out iref 0 0.5p

Xdut vdd 0 xin xout vref iref clk_out det det_en code4 code3 code2 code1 code0 valid gatxo
Cclk clk_out 0 100f
Cdet det 0 5f
Xpins xin xout 0 pins
Xxtal xin xout xtal

{preload.OPTIONS}
.save {probes}
.control
set wr_singlescale
tran {STEP:g} {STOP:g} 0 {STEP:g}
wrdata run.dat {probes}
.endc
.end
"""


def cycle_means(time, value, period=xo.PERIOD):
    """Mean over each whole crystal period from the start of the run, at the period's end."""
    count = int((time[-1] - time[0]) / period)
    if count < 2:
        raise xo.MeasurementError("the run holds fewer than two crystal periods")
    ends = time[0] + period * np.arange(1, count + 1)
    means = np.array([xo.average(time, value, end - period, end) for end in ends])
    return ends, means


def settling_time(time, value, tolerance, tail=0.1):
    """Time after which the period means stay within tolerance of their final value.

    The final value is the mean of the last tenth of the run, and the waveform must
    have settled before the second half of the run, so that the final value is trusted.
    """
    ends, means = cycle_means(time, value)
    final = float(np.mean(means[ends >= time[-1] - tail * (time[-1] - time[0])]))
    outside = np.nonzero(np.abs(means - final) > tolerance)[0]
    settled = time[0] if len(outside) == 0 else ends[outside[-1]]
    if settled > time[0] + 0.5 * (time[-1] - time[0]):
        raise xo.MeasurementError(f"still moving at {settled * 1e3:.2f} ms, past half the run")
    return settled - time[0], final


def main():
    corner = preload.Corner()
    folder = corner.folder / "powerup"
    xo.run_ngspice(deck(corner), folder, "run")
    time, wave = xo.read_wrdata(folder / "run.dat", SAVED)

    times = {}
    for name in ("xout", "gate", "shift"):
        times[name], final = settling_time(time, wave[name], TOLERANCE)
        print(f"{name}_settle_ms = {times[name] * 1e3:.3f}")
        print(f"{name}_final_v = {final:.4f}")
    print(f"settle_ms = {xo.worst(list(times.values()), 'max') * 1e3:.3f}")

    end = time[-1]
    wave["servo"] = sum(np.abs(wave[name]) for name in SERVO_PMOS)
    currents = {name: xo.average(time, wave[name], end - xo.PERIOD, end) for name in ("follower", "servo", "m1")}
    for name, value in currents.items():
        print(f"{name}_na = {value * 1e9:.3f}")
    print(f"follower_and_servo_na = {(currents['follower'] + currents['servo']) * 1e9:.3f}")
    swing = np.ptp(wave["xin"][time >= end - xo.PERIOD])
    print(f"xin_swing_mv = {swing * 1e3:.3f}")

    idle = [name for name, value in currents.items() if value < 0.1e-9]
    if idle:
        raise xo.MeasurementError(f"no current in {', '.join(idle)} after the ramp")


if __name__ == "__main__":
    try:
        main()
    except xo.MeasurementError as err:
        print(f"powerup: {err}", file=sys.stderr)
        sys.exit(1)
