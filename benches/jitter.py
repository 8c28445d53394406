"""Period jitter of clk_out, estimated from .noise at the operating point with the crystal at rest.

ngspice has no periodic noise analysis, so the squarer's latch is analysed at its
balanced point, which it passes through at every decision. The noise between its two
sides is referred to the input by the gain at 32.768 kHz, which keeps the latch's own
bandwidth in the integral, and is divided by the slew of xin at the crossing. The
output stage after the latch is left out, because the flip drives it far beyond its
noise.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

import preload
import xo

ROOT = Path(__file__).resolve().parents[1]
CODE = 18
XIN_AMPLITUDE = 0.290

# noise slower than a tenth of the clock moves both edges of a period alike and cancels
BAND = (xo.F_XTAL / 10, 100e6)
BOLTZMANN = 1.380649e-23
RHIGH_NOISE_WINDOW = (0.8, 1.5)
SIDES = ("xdut.xsquarer.side_a", "xdut.xsquarer.side_b")
CROSS_A = "XM5 side_a side_b vdd vdd "
CROSS_B = "XM6 side_b side_a vdd vdd "


def band_rms(frequency, density, low, high):
    """RMS of a noise density (per root hertz) integrated from low to high, on a log grid."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise xo.MeasurementError("noise spectrum needs matching frequency and density columns")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise xo.MeasurementError("noise density holds nan, inf or a negative value")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise xo.MeasurementError("noise frequencies are not positive and rising")
    if not frequency[0] <= low < high <= frequency[-1] * (1 + 1e-9):
        raise xo.MeasurementError(f"band {low:g}..{high:g} Hz lies outside the spectrum "
                                  f"{frequency[0]:g}..{frequency[-1]:g} Hz")
    grid = np.exp(np.linspace(math.log(low), math.log(high), 2000))
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300) ** 2)))
    return math.sqrt(np.trapezoid(power * grid, np.log(grid)))


def period_jitter(noise_rms, amplitude, frequency=xo.F_XTAL):
    """Edge and period jitter of a sine crossing its mid level, from the noise at the decision."""
    if amplitude <= 0 or noise_rms < 0:
        raise xo.MeasurementError("amplitude must be positive and noise not negative")
    edge = noise_rms / (2 * math.pi * frequency * amplitude)
    return edge, math.sqrt(2) * edge


def balanced_netlist(text):
    """Cells with the squarer's cross-coupled gates held at their own drain at DC.

    The latch would otherwise sit in one state at the operating point. At DC each
    cross-coupled device becomes a diode, so both sides balance, while above a few
    microhertz the large capacitor hands its gate back to the other side and the
    small-signal circuit is that of the latch at its balanced point.
    """
    for old, drain, other in ((CROSS_A, "side_a", "side_b"), (CROSS_B, "side_b", "side_a")):
        if text.count(old) != 1:
            raise xo.MeasurementError(f"'{old.strip()}' of gatxo_squarer not found once in the netlist")
        gate = f"cross_{drain}"
        text = text.replace(old, f"Lhold_{drain} {drain} {gate} 1e12\nCcross_{drain} {other} {gate} 1\n"
                                 f"XM{old[2]} {drain} {gate} vdd vdd ")
    return text


def deck(corner, netlist):
    return f"""GATXO squarer noise at the operating point, code {CODE}
.include {corner.header}
.include {netlist}
.include {ROOT}/spice/gatxo.spice
.include {ROOT}/benches/parts.spice

Vdd vdd_src 0 {{vdd}}
Rdd vdd_src vdd 10
Cdd vdd 0 2p
Xref vref 0 reference v={{vref}}
Xiref iref 0 isink i={{iref}}
{preload.code_levels(CODE, corner.vdd)}
Xen det_en 0 level v=0
Xvalid valid 0 level v={corner.vdd}
Xdut vdd 0 xin xout vref iref clk_out det det_en code4 code3 code2 code1 code0 valid gatxo
Cclk clk_out 0 100f
Cdet det 0 5f
Xpins xin xout 0 pins
Xxtal xin xout xtal

* test current into xin, zero at DC
Iprobe 0 xin dc 0 ac 1

.options num_threads=1
.control
set wr_singlescale
op
let offset = v({SIDES[0]}) - v({SIDES[1]})
let input_offset = v(xin) - v(vref)
print offset input_offset
ac dec 20 {BAND[0] / 10:g} {BAND[1] * 10:g}
let gain = mag((v({SIDES[0]}) - v({SIDES[1]})) / (v(xin) - v(vref)))
wrdata gain.dat gain
noise v({SIDES[0]}, {SIDES[1]}) Iprobe dec 20 {BAND[0] / 10:g} {BAND[1] * 10:g}
setplot noise1
wrdata decision.dat onoise_spectrum
noise v(xin, vref) Iprobe dec 20 {BAND[0] / 10:g} {BAND[1] * 10:g}
setplot noise3
wrdata input.dat onoise_spectrum
.endc
.end
"""


def rhigh_deck(corner):
    return f"""rhigh thermal noise check
.include {corner.header}

Vr r_in 0 dc 0.1
XRr r_in r_meter 0 rhigh w=0.5u l=640u
Vmeter r_meter 0 0

Vn n_in 0 dc 0 ac 1
XRn n_in n_out 0 rhigh w=0.5u l=640u
Cn n_out 0 1p

.options num_threads=1
.control
op
let resistance = 0.1 / i(Vmeter)
print resistance
noise v(n_out) Vn lin 1 1k 1k
setplot noise1
let density = onoise_spectrum
print density
.endc
.end
"""


def rhigh_noise_ratio(corner, temperature):
    log = xo.run_ngspice(rhigh_deck(corner), corner.folder / "rhigh", "run")
    resistance = xo.measured(log, "resistance")
    density = xo.measured(log, "density")
    if resistance <= 0:
        raise xo.MeasurementError(f"rhigh resistance {resistance:g} ohm is not positive")
    return density / math.sqrt(4 * BOLTZMANN * (temperature + 273.15) * resistance)


def main():
    corner = preload.Corner()
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as err:
        raise xo.MeasurementError("SIGNOFF_TEMP is not set; run this through signoff") from err

    ratio = rhigh_noise_ratio(corner, temperature)
    print(f"rhigh_noise_ratio = {ratio:.3f}")
    low, high = RHIGH_NOISE_WINDOW
    if not low <= ratio <= high:
        raise xo.MeasurementError(f"rhigh noise is {ratio:.2f} of 4kTR, so .noise misses the bias lines")

    folder = corner.folder / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text(balanced_netlist(Path(corner.netlist).read_text()))
    log = xo.run_ngspice(deck(corner, netlist), folder, "run")
    offset = xo.measured(log, "offset")
    if abs(offset) > 5e-3:
        raise xo.MeasurementError(f"squarer sides {offset * 1e3:.1f} mV apart, not at the balanced point")
    frequency, wave = xo.read_wrdata(folder / "gain.dat", ["gain"])
    gain = float(np.interp(xo.F_XTAL, frequency, wave["gain"]))
    if not gain > 1:
        raise xo.MeasurementError(f"gain {gain:.3g} from xin to the squarer's decision node")
    falling = np.nonzero((frequency > xo.F_XTAL) & (wave["gain"] < gain / math.sqrt(2)))[0]
    if len(falling) == 0:
        raise xo.MeasurementError("the squarer's gain does not fall within the band")
    bandwidth = frequency[falling[0]]
    frequency, wave = xo.read_wrdata(folder / "decision.dat", ["density"])
    squarer = band_rms(frequency, wave["density"], *BAND) / gain
    frequency, wave = xo.read_wrdata(folder / "input.dat", ["density"])
    xin = band_rms(frequency, wave["density"], *BAND)
    edge, period = period_jitter(squarer, XIN_AMPLITUDE)

    print("jitter: estimate from .noise at the operating point, ngspice has no periodic noise analysis")
    print(f"code = {CODE}")
    print(f"squarer_offset_mv = {offset * 1e3:.3f}")
    print(f"decision_gain = {gain:.1f}")
    print(f"squarer_bandwidth_khz = {bandwidth / 1e3:.1f}")
    print(f"input_noise_uv = {squarer * 1e6:.3f}")
    print(f"xin_noise_uv = {xin * 1e6:.3f}")
    print(f"edge_jitter_ns = {edge * 1e9:.4f}")
    print(f"period_jitter_ns = {period * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except xo.MeasurementError as err:
        print(f"jitter: {err}", file=sys.stderr)
        sys.exit(1)
