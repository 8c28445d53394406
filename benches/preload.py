"""Preloaded transient runs of the whole GATXO circuit at a fixed code."""

import os
import re
from pathlib import Path

import shared
import xo

ROOT = Path(__file__).resolve().parents[1]
POINTS_PER_CYCLE = 250

# ngspice now and then stalls its step at a squarer edge; a finer step moves the step
# points and gets past it, and costs the envelope nothing
RETRY_POINTS = (POINTS_PER_CYCLE, 290, 330)

# nA currents need a tighter abstol, and the default one stalls the step at logic edges; a reltol
# of 1e-3 halved the time of a preloaded run, but stalled the step at the supply node within
# 0.2 to 1.7 ms at tt, where 1e-4 ran on
OPTIONS = ".options method=trap reltol=1e-4 abstol=1e-14 chgtol=1e-16 gmin=1e-18 num_threads=1"
SAVED = ["xin", "xout", "gate", "shift", "m1"]
# the drain servo's target and the lowest level that its output reaches
DRAIN_TARGET = 0.53
LSOUT_FLOOR = 0.01
CORE = ROOT / "spice" / "core.spice"


def m1_probe(netlist, path="xdut.xcore"):
    """Drain current of M1, by its name in the schematic or its terminals in an extraction."""
    return xo.device_probe(netlist, CORE, "gatxo_core", "XM1", path)


def probes(corner):
    return ["v(xin)", "v(xout)", "v(xdut.xcore.gate)", "v(xdut.xcore.lsout)", m1_probe(corner.netlist)]


class Corner:
    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as err:
            raise xo.MeasurementError(f"{err.args[0]} is not set; run this through signoff") from err


def code_levels(code, vdd):
    if not 0 <= code <= 31:
        raise ValueError(f"code {code} out of range")
    return "\n".join(f"Xc{bit} code{bit} 0 level v={vdd if code >> bit & 1 else 0}"
                     for bit in range(4, -1, -1))


def bias_preload(gate_dc, drain=DRAIN_TARGET, floor=LSOUT_FLOOR, core="xdut.xcore"):
    """.ic line that starts the gate, lsout and the drain at their class-C levels.

    The R_b line carries no dc, so the gate and lsout start together, no lower than the servo's
    floor; the drain and its filter start at the servo's target.
    """
    level = max(gate_dc, floor)
    return (f".ic v({core}.gate)={level:.4f} v({core}.lsout)={level:.4f} "
            f"v(xout)={drain:.4f} v({core}.filt)={drain:.4f}")


def deck(corner, code, vcm, cycles, det_en=0, points=POINTS_PER_CYCLE, initial="", inputs=None,
         top=ROOT / "spice" / "gatxo.spice", options=OPTIONS):
    """A preloaded deck; inputs, when given, drives code and valid in place of the static levels."""
    step = xo.PERIOD / points
    if inputs is None:
        inputs = f"{code_levels(code, corner.vdd)}\nXvalid valid 0 level v={corner.vdd}"
    stop = (cycles + 0.5) * xo.PERIOD
    saved = " ".join(probes(corner))
    return f"""GATXO preloaded run at code {code}
.include {corner.header}
.include {corner.netlist}
.include {top}
.include {ROOT}/benches/parts.spice

Vdd vdd_src 0 {{vdd}}
Rdd vdd_src vdd 10
Cdd vdd 0 1n
Xref vref 0 reference v={{vref}}
Xiref iref 0 isink i={{iref}}
{inputs}
Xen det_en 0 level v={corner.vdd if det_en else 0}
Xdut vdd 0 xin xout vref iref clk_out det det_en code4 code3 code2 code1 code0 valid gatxo
Cclk clk_out 0 100f
Cdet det 0 5f
Xpins xin xout 0 pins
Xxtal xin xout xtal_kick vcm={vcm:.6g}
{initial}

{options}
.save {saved}
.control
set wr_singlescale
tran {step:.6g} {stop:.6g} 0 {step:.6g}
wrdata run.dat {saved}
.endc
.end
"""


def run(corner, name, code, vcm, cycles, det_en=0, initial="", top=ROOT / "spice" / "gatxo.spice"):
    folder = corner.folder / name
    xo.run_stepped(lambda points: deck(corner, code, vcm, cycles, det_en, points, initial, top=top), RETRY_POINTS,
                   folder, "run")
    return xo.read_wrdata(folder / "run.dat", SAVED)


def kick(corner, code=31):
    """Gate amplitude per volt of motional-capacitor preload, and gate over xin amplitude."""
    return shared.once("kick", (code,), lambda: kick_run(corner, code))


def kick_run(corner, code):
    time, wave = run(corner, "kick", code, 2000, 14)
    gate = xo.cycle_amplitudes(time, wave["gate"], 6 * xo.PERIOD, 6).mean()
    xin = xo.cycle_amplitudes(time, wave["xin"], 6 * xo.PERIOD, 6).mean()
    return gate / 2000, gate / xin


def kick_per_volt(corner, code=31):
    return kick(corner, code)[0]


def lc_drift(corner, cycles=100, options=OPTIONS, points=POINTS_PER_CYCLE):
    """Envelope drift of a lossless tank under the same integration settings."""
    step = xo.PERIOD / points
    text = f"""GATXO integration check on a lossless tank
Lm a m 9436.27
Cm m 0 2.5f
Cl a 0 8p
Ik 0 m pwl(0 0 10n 2.4u 1u 2.4u 1.01u 0)
{options}
.save v(a)
.control
set wr_singlescale
tran {step:.6g} {(cycles + 2.5) * xo.PERIOD:.6g} 0 {step:.6g}
wrdata run.dat v(a)
.endc
.end
"""
    folder = corner.folder / "lc"
    xo.run_ngspice(text, folder, "run")
    time, wave = xo.read_wrdata(folder / "run.dat", ["a"])
    change, amplitude = xo.envelope_change(time, wave["a"], 2 * xo.PERIOD, cycles)
    return abs(change), amplitude


# the squarer's input pair with its tail and loads, which is all of it that xin sees; its output
# stages are left out, whose edges take most of a preloaded run's time
SQUARER_INPUT_NETS = {"xin", "vref", "tail", "side_a", "side_b", "nbias", "vdd", "vss"}


def squarer_input_top(top_text, cells_text):
    """The top level with its squarer cut to the input stage, as a subcircuit gatxo_squarer_input.

    A device of the squarer stays when all four of its nets belong to the input stage.
    """
    lines = top_text.splitlines()
    squarer = [index for index, line in enumerate(lines) if line.split()[:1] == ["Xsquarer"]]
    if len(squarer) != 1:
        raise xo.MeasurementError(f"the top level holds {len(squarer)} squarer instances, one expected")
    fields = lines[squarer[0]].split()
    if len(fields) != 9 or fields[-1] != "gatxo_squarer":
        raise xo.MeasurementError(f"unexpected squarer instance '{lines[squarer[0]]}'")
    body = re.search(r"^\.subckt gatxo_squarer xin vref clk_out pbias nbias vdd vss\s*$(.*?)^\.ends",
                     cells_text, re.M | re.S)
    if body is None:
        raise xo.MeasurementError("no gatxo_squarer subcircuit with the ports xin vref clk_out pbias nbias vdd vss")
    kept = [line for line in body.group(1).splitlines()
            if line[:1].lower() == "x" and set(line.split()[1:5]) <= SQUARER_INPUT_NETS]
    if not any(line.split()[2] == "xin" for line in kept) or len(kept) < 4:
        raise xo.MeasurementError(f"the squarer's input stage was not found ({len(kept)} devices)")
    lines[squarer[0]] = " ".join(fields[:3] + fields[4:8] + ["gatxo_squarer_input"])
    return ("\n".join(lines) + "\n\n.subckt gatxo_squarer_input xin vref pbias nbias vdd vss\n"
            + "\n".join(kept) + "\n.ends gatxo_squarer_input\n")


def squarer_input_file(corner, folder):
    """Write the top level with the squarer cut to its input stage into folder; return its path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    top = folder / "gatxo_squarer_input.spice"
    top.write_text(squarer_input_top((ROOT / "spice" / "gatxo.spice").read_text(), Path(corner.netlist).read_text()))
    return top
