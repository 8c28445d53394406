#!/usr/bin/env python3
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "gatxo_cal.sv"
ENDGAME = ROOT / "tb" / "gatxo_cal_endgame.sv"
TOPS = ("gatxo_cal", "gatxo_cal_endgame")

INPUTS = ("clk", "rst_n", "det")
OUTPUTS = ("code4", "code3", "code2", "code1", "code0", "det_en", "valid", "done")

# standard-cell output stage seen from the analog side
DRIVE_OHM = 1e3
DRIVE_CAP_F = 2e-15
# 5 ns edges into the result latches let the transient solver flip a latch in whole-circuit runs
EDGE_S = 50e-9
INPUT_CAP_F = 3e-15

COMPILE_MINUTES = 2


class CosimError(Exception):
    pass


def build(folder, top="gatxo_cal", params=None):
    if top not in TOPS:
        raise CosimError(f"unknown top {top!r}, expected one of {', '.join(TOPS)}")
    sources = [RTL] + ([ENDGAME] if top == "gatxo_cal_endgame" else [])
    for source in sources:
        if not source.is_file():
            raise CosimError(f"missing source {source}")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / f"{top}.vvp"
    vvp.unlink(missing_ok=True)

    command = ["iverilog", "-g2012", "-s", top, "-o", str(vvp)]
    for name, value in (params or {}).items():
        command.append(f"-P{top}.{name}={value}")
    command += [str(source) for source in sources]
    try:
        result = subprocess.run(command, capture_output=True, text=True,
                                timeout=COMPILE_MINUTES * 60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CosimError(f"iverilog did not run: {error}")
    log = result.stdout + result.stderr
    (folder / f"{top}.iverilog.log").write_text(log)

    # iverilog only warns about a -P name that matches no parameter
    if result.returncode != 0 or "error" in log.lower() or "warning" in log.lower():
        raise CosimError(f"iverilog failed for {top}:\n{log}")
    if not vvp.is_file():
        raise CosimError(f"iverilog wrote no {vvp}")
    return vvp


def sim_path(vvp, run_folder=None):
    vvp = Path(vvp)
    if not vvp.is_file():
        raise CosimError(f"missing {vvp}")

    # d_cosim lowers the case of sim_args, so fall back to a path from the run folder
    text = str(vvp)
    if text != text.lower() and run_folder is not None:
        text = os.path.relpath(vvp, run_folder)
    if text != text.lower():
        raise CosimError(f"{text} has upper-case letters, which d_cosim cannot open")
    if '"' in text or " " in text:
        raise CosimError(f"{text} cannot be quoted in sim_args")
    return text


def deck_lines(vvp, vdd, run_folder=None, name="cal", input_cap=INPUT_CAP_F, prefix=""):
    if not 0.5 <= float(vdd) <= 2.0:
        raise CosimError(f"bridge supply {vdd} V out of range")
    path = sim_path(vvp, run_folder)
    digital_in = [f"{node}_{name}_d" for node in INPUTS]
    digital_out = [f"{node}_{name}_d" for node in OUTPUTS]
    driven = [f"{node}_{name}_drv" for node in OUTPUTS]

    lines = [
        f'.model {name}_logic d_cosim simulation="ivlng" sim_args=["{path}"]',
        f"a{name} [{' '.join(digital_in)}] [{' '.join(digital_out)}] {name}_logic",
        "",
        f".model {name}_in adc_bridge in_low={vdd / 2:.4g} in_high={vdd / 2:.4g}",
        f"a{name}_in [{' '.join(INPUTS)}] [{' '.join(digital_in)}] {name}_in",
        # an output still unknown before the first clock edge resets the logic reads as low,
        # as the reset flops do, rather than sitting at mid-rail on the result latches
        f".model {name}_out dac_bridge out_low=0 out_high={vdd:.4g} out_undef=0"
        f" t_rise={EDGE_S:.3g} t_fall={EDGE_S:.3g}",
        f"a{name}_out [{' '.join(digital_out)}] [{' '.join(driven)}] {name}_out",
    ]

    lines += ["", "* output resistance and capacitance of the driving cells"]
    for node, source in zip(OUTPUTS, driven):
        lines.append(f"r{name}_{node} {source} {prefix}{node} {DRIVE_OHM:.4g}")
        lines.append(f"c{name}_{node} {prefix}{node} 0 {DRIVE_CAP_F:.4g}")

    if input_cap:
        lines += ["", "* input pin capacitance"]
        for node in INPUTS:
            lines.append(f"c{name}_{node}_pin {node} 0 {input_cap:.4g}")
    return "\n".join(lines) + "\n"


def check_log(text):
    # ngspice keeps simulating with the outputs stuck when d_cosim cannot load its file
    for message in ("Unable to open input file", "Error", "error:", "cannot open", "Cannot open"):
        if message in text:
            line = next(line for line in text.splitlines() if message in line)
            raise CosimError(f"ngspice: {line.strip()}")


def read_measures(text, names):
    figures = {}
    for line in text.splitlines():
        parts = line.replace("=", " = ").split()
        if len(parts) >= 3 and parts[1] == "=" and parts[0] in names:
            try:
                figures[parts[0]] = float(parts[2])
            except ValueError:
                raise CosimError(f"garbled measure: {line.strip()}")
    missing = [name for name in names if name not in figures]
    if missing:
        raise CosimError("ngspice did not measure " + ", ".join(missing))
    return figures


def unit_run(folder):
    folder = Path(folder)
    vvp = build(folder, "gatxo_cal", {"W": 16})
    (folder / "cal_cosim.inc").write_text(deck_lines(vvp, 1.2, run_folder=folder))
    deck = ROOT / "benches" / "unit_cosim.sp"
    if not deck.is_file():
        raise CosimError(f"missing {deck}")
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                                text=True, timeout=5 * 60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CosimError(f"ngspice did not run: {error}")
    log = result.stdout + result.stderr
    (folder / "unit_cosim.log").write_text(log)
    if result.returncode != 0:
        raise CosimError(f"ngspice exited with {result.returncode}")
    check_log(log)
    return read_measures(log, ("cosim_ok", "valid_ms", "trip_to_valid_cycles", "step_cycles",
                               "final_code", "det_en_lag_ns"))


def main():
    try:
        with tempfile.TemporaryDirectory(prefix="gatxo_cosim_") as folder:
            figures = unit_run(folder)
    except CosimError as error:
        print(f"cosim: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0 if figures["cosim_ok"] == 1 else 1


if __name__ == "__main__":
    sys.exit(main())
