"""Unit bench of the logic supply header and the result latches (gatxo_hold)."""

import sys

import numpy as np

import preload
import xo

RAMP = 100e-6
POR_RELEASE = 300e-6
VALID_AT = 400e-6
FIRST_STEP = 440e-6
STEP = 40e-6
SEARCH_CODES = list(range(30, 20, -1))
DONE_AT = 900e-6
HOLD_CHECK = DONE_AT + 2e-3
CURRENT_WINDOW = 500e-6
POR_PULSE = 3.5e-3
POR_WIDTH = 20e-6
RESTART_CHECK = POR_PULSE + POR_WIDTH + 60e-6
RESTART_STEP = 3.6e-3
STOP = 3.7e-3
SHORT_POR_WIDTH = 30e-9
SHORT_POR_EDGE = 10e-9
SUPPLY_UP = 0.4
SHORT_STOP = POR_PULSE + 100e-6
PRESET_STOP = 400e-6
EDGE = 20e-9
POR_EDGE = 100e-9
EDGE_WINDOW = 1e-6
LATCHES = ["done", "valid"] + [f"code{bit}" for bit in range(4, -1, -1)]
RESET = {"done": 0, "valid": 0, "det_en": 1, "header_on": 1, "logic_rst_n": 1, "code": 31}
IN_RESET = dict(RESET, det_en=0, logic_rst_n=0)
PRESETS = {
    "preset_set": {"done": 1, "valid": 1, "code": 0},
    "preset_clear": {"done": 0, "valid": 0, "code": 31},
}
SAVED = ["vdd", "por_n", "vdd_logic", "code4", "code3", "code2", "code1", "code0", "clk_valid",
         "cal_done", "det_en", "tree", "block", "header", "header_device", "logic_rst_n"]
PROBES = ["v(vdd)", "v(por_n)", "v(logic_supply)", "v(code4)", "v(code3)", "v(code2)", "v(code1)",
          "v(code0)", "v(clk_valid)", "v(cal_done)", "v(det_en)", "v(tree)", "i(vblock)",
          "i(vheader)", "@n.xdut.xheader.nsg13_lv_pmos[ids]", "v(logic_rst_n)"]

LOGIC_MODEL = """* search logic stand-in on the switched supply: leakage, supply capacitance, clock tree, output buffers
.subckt logic_buffer state out supply vss
XN1 middle state vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
XP1 middle state supply supply sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u
XN2 out middle vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
XP2 out middle supply supply sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u
Cw out vss 5f
.ends logic_buffer

* about 30 nA of leakage at tt and 1.2 V, as the synthesised logic
XLeak logic_supply 0 0 0 sg13_lv_nmos w=1320u l=0.13u as=449p ad=449p ps=2641u pd=2641u
Clogic logic_supply 0 2p

* clock tree, about 1 pC a cycle from the switched supply
XNtree tree clock 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPtree tree clock logic_supply logic_supply sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Ctree tree 0 0.9p

* reset input of the logic
XNreset reset_load logic_rst_n 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XPreset reset_load logic_rst_n logic_supply logic_supply sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
Cw_logic_rst_n logic_rst_n 0 10f
"""


def pwl(events, vdd, edge=EDGE):
    """PWL text for a logic level that starts at events[0][1] and steps at the given times."""
    if not events or events[0][0] != 0:
        raise ValueError("the first event must be at time 0")
    points = [(0.0, events[0][1] * vdd)]
    for (time, level), (later, _) in zip(events[1:], events[2:] + [(None, None)]):
        if time <= points[-1][0] or (later is not None and later <= time + edge):
            raise ValueError(f"events at {time:g} s are out of order or closer than one edge")
        points.append((time, points[-1][1]))
        points.append((time + edge, level * vdd))
    return "pwl(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in points) + ")"


def code_events(codes, bit):
    """Level events of one code bit from (time, code) pairs."""
    return [(time, code >> bit & 1) for time, code in codes]


def level(value, vdd):
    """Logic level of a sample: 1, 0, or None between 20 and 80 % of the supply."""
    if value > 0.8 * vdd:
        return 1
    if value < 0.2 * vdd:
        return 0
    return None


def state_at(time, wave, at):
    """Latched outputs and header state at one time."""
    if not time[0] <= at <= time[-1]:
        raise xo.MeasurementError(f"{at:g} s lies outside the run {time[0]:g}..{time[-1]:g} s")
    sample = {name: float(np.interp(at, time, values)) for name, values in wave.items()}
    vdd = sample["vdd"]
    bits = [level(sample[f"code{bit}"], vdd) for bit in range(4, -1, -1)]
    code = None if None in bits else int("".join(str(bit) for bit in bits), 2)
    return {
        "code": code,
        "valid": level(sample["clk_valid"], vdd),
        "done": level(sample["cal_done"], vdd),
        "det_en": level(sample["det_en"], vdd),
        "header_on": 1 if sample["vdd_logic"] > 0.9 * vdd else 0 if sample["vdd_logic"] < 0.5 * vdd else None,
        "logic_rst_n": level(sample["logic_rst_n"], vdd),
    }


def held_state(time, wave, start, stop):
    """Outputs that keep one level over a whole window, None for any that leave it."""
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise xo.MeasurementError(f"no samples between {start:g} and {stop:g} s")
    vdd = float(np.min(wave["vdd"][keep]))

    def steady(name):
        low, high = level(np.min(wave[name][keep]), vdd), level(np.max(wave[name][keep]), vdd)
        return low if low == high else None

    bits = [steady(f"code{bit}") for bit in range(4, -1, -1)]
    code = None if None in bits else int("".join(str(bit) for bit in bits), 2)
    return {"code": code, "valid": steady("clk_valid"), "done": steady("cal_done"), "det_en": steady("det_en")}


def matches(state, expected):
    return all(state[name] == value for name, value in expected.items())


def show(state):
    return " ".join(f"{name}={'x' if value is None else value}" for name, value in state.items())


def edge_current(time, current, tree, vdd, start, stop, window=EDGE_WINDOW):
    """Highest average supply current over a window after each rising edge of the clock tree."""
    edges = xo.crossings(time, tree, vdd / 2, rising=True)
    edges = edges[(edges >= start) & (edges + window <= stop)]
    if not len(edges):
        raise xo.MeasurementError(f"no clock tree edge between {start:g} and {stop:g} s")
    return max(xo.average(time, current, edge, edge + window) for edge in edges)


def deck(corner, logic_states, stop, supply_start=0.0, presets=None, por_edge=POR_EDGE):
    vdd = corner.vdd
    step = 0.5e-6
    supply = f"pwl(0 {supply_start * vdd:.6g} {RAMP:.6g} {vdd})"
    por = pwl(logic_states["por_n"], vdd, edge=por_edge)
    states = "\n".join(
        f"Vstate_{name} {name}_source 0 {pwl(events, vdd)}\nRstate_{name} {name}_source {name}_state 1k\n"
        f"Xbuffer_{name} {name}_state {name}_in logic_supply 0 logic_buffer"
        for name, events in logic_states.items() if name != "por_n")
    initial = ""
    if presets:
        nodes = []
        for name in LATCHES:
            value = presets["code"] >> int(name[4:]) & 1 if name.startswith("code") else presets[name]
            nodes.append(f"v(xdut.{name})={value * supply_start * vdd:.6g}")
            nodes.append(f"v(xdut.{name}_n)={(1 - value) * supply_start * vdd:.6g}")
        initial = ".ic " + " ".join(nodes)
    loads = "\n".join(
        f"XNload{bit} load{bit} code{bit} 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u\n"
        f"XPload{bit} load{bit} code{bit} vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u\n"
        f"Cw_code{bit} code{bit} 0 10f"
        for bit in range(4, -1, -1))
    probes = " ".join(PROBES)
    period = xo.PERIOD
    return f"""GATXO logic supply header and result latches
.include {corner.header}
.include {corner.netlist}

* supply with its wiring and the domain decoupling, the block through its own ammeter
Vsupply vdd_src 0 {supply}
Rsupply vdd_src vdd 10
Csupply vdd 0 1n
Vblock vdd vdd_block 0

* system reset driver
Vpor por_source 0 {por}
Rpor por_source por_n 1k
Cpor por_n 0 5f

Xdut vdd_block 0 vdd_logic por_n code4_in code3_in code2_in code1_in code0_in valid_in done_in
+ code4 code3 code2 code1 code0 clk_valid cal_done det_en logic_rst_n gatxo_hold
Vheader vdd_logic logic_supply 0

{LOGIC_MODEL}
* clk_out of the squarer
Vclock clock_source 0 pulse(0 {vdd} {10e-6:.6g} {EDGE:.6g} {EDGE:.6g} {period / 2 - EDGE:.6g} {period:.9g})
Rclock clock_source clock 1k

{states}

* dac code inputs, detector enable, chip outputs
{loads}
XNload_en load_en det_en 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XPload_en load_en det_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
Cw_det_en det_en 0 20f
Cw_clk_valid clk_valid 0 20f
Cw_cal_done cal_done 0 20f
{initial}

.options method=gear reltol=1e-4 gmin=1e-18 chgtol=1e-17 num_threads=1
.save {probes}
.control
set wr_singlescale
tran {step / 10:.6g} {stop:.6g} 0 {step:.6g}
wrdata run.dat {probes}
.endc
.end
"""


def run(corner, name, logic_states, stop, supply_start=0.0, presets=None, por_edge=POR_EDGE):
    folder = corner.folder / name
    xo.run_ngspice(deck(corner, logic_states, stop, supply_start, presets, por_edge), folder, "run")
    return xo.read_wrdata(folder / "run.dat", SAVED)


def check(name, state, expected):
    ok = matches(state, expected)
    if not ok:
        print(f"{name}: read {show(state)}, expected {show(expected)}")
    return ok


def sequence(corner):
    """Power-up, a search with the code stepping down, done, and a por_n pulse after done."""
    codes = [(0, 31)] + [(FIRST_STEP + index * STEP, code) for index, code in enumerate(SEARCH_CODES)]
    codes += [(POR_PULSE, 31), (RESTART_STEP, 30)]
    states = {f"code{bit}": code_events(codes, bit) for bit in range(4, -1, -1)}
    states["valid"] = [(0, 0), (VALID_AT, 1), (POR_PULSE, 0)]
    states["done"] = [(0, 0), (DONE_AT, 1), (POR_PULSE, 0)]
    states["por_n"] = [(0, 0), (POR_RELEASE, 1), (POR_PULSE, 0), (POR_PULSE + POR_WIDTH, 1)]
    time, wave = run(corner, "sequence", states, STOP)
    settled = SEARCH_CODES[-1]
    results = {}

    results["powerup_ok"] = (check("power-up, por_n low", state_at(time, wave, POR_RELEASE - 10e-6), IN_RESET)
                             and check("power-up, por_n high", state_at(time, wave, VALID_AT - 10e-6), RESET))

    search = True
    for index, code in enumerate(SEARCH_CODES):
        at = FIRST_STEP + (index + 1) * STEP - 2e-6
        expected = {"done": 0, "valid": 1, "det_en": 1, "header_on": 1, "logic_rst_n": 1, "code": code}
        search = check(f"search at code {code}", state_at(time, wave, at), expected) and search
    results["search_ok"] = search

    held = {"done": 1, "valid": 1, "det_en": 0, "header_on": 0, "logic_rst_n": 0, "code": settled}
    hold = check("held after done", held_state(time, wave, DONE_AT + 20e-6, POR_PULSE),
                 {"done": 1, "valid": 1, "det_en": 0, "code": settled})
    hold = check("after done", state_at(time, wave, HOLD_CHECK), held) and hold
    collapsed = float(np.interp(HOLD_CHECK, time, wave["vdd_logic"]))
    print(f"vdd_logic_after_done_v = {collapsed:.4f}")
    if collapsed > 0.2 * corner.vdd:
        print("after done: vdd_logic has not collapsed")
        hold = False
    results["done_hold_ok"] = hold

    restart = check("por_n pulse after done", state_at(time, wave, RESTART_CHECK), RESET)
    restart = check("code change after restart", state_at(time, wave, STOP - 20e-6),
                    dict(RESET, code=30)) and restart
    results["restart_ok"] = restart

    start, stop = HOLD_CHECK, HOLD_CHECK + CURRENT_WINDOW
    header = abs(xo.average(time, wave["header_device"], start, stop))
    block = xo.average(time, wave["block"], start, stop)
    search_start, search_stop = FIRST_STEP, DONE_AT
    during = (time > search_start) & (time < search_stop)
    droop = float(np.max(wave["vdd"][during] - wave["vdd_logic"][during]))
    edge = edge_current(time, wave["header"], wave["tree"], corner.vdd, search_start, search_stop)
    return results, header, block, droop, edge


def short_por(corner):
    """A por_n pulse after done, shorter than the logic supply's rise.

    The logic's outputs after the pulse are those of its reset.
    """
    codes = [(0, 31), (FIRST_STEP, SEARCH_CODES[-1]), (POR_PULSE, 31)]
    states = {f"code{bit}": code_events(codes, bit) for bit in range(4, -1, -1)}
    states["valid"] = [(0, 0), (VALID_AT, 1), (POR_PULSE, 0)]
    states["done"] = [(0, 0), (DONE_AT, 1), (POR_PULSE, 0)]
    states["por_n"] = [(0, 0), (POR_RELEASE, 1), (POR_PULSE, 0), (POR_PULSE + SHORT_POR_WIDTH, 1)]
    time, wave = run(corner, "short_por", states, SHORT_STOP, por_edge=SHORT_POR_EDGE)
    return logic_release(time, wave, corner.vdd, POR_PULSE, POR_PULSE + SHORT_POR_WIDTH + SHORT_POR_EDGE)


def logic_release(time, wave, vdd, pulse_start, pulse_end):
    """Checks of the logic reset around a short por_n pulse after done, and its figures."""
    missing = [name for name in ("vdd_logic", "logic_rst_n") if name not in wave]
    if missing:
        raise xo.MeasurementError(f"short por_n: {', '.join(missing)} not saved")
    ok = True
    if wave["vdd_logic"][np.searchsorted(time, pulse_start)] > 0.2 * vdd:
        print("short por_n: vdd_logic had not collapsed before the pulse")
        ok = False

    supply_up = xo.crossings(time, wave["vdd_logic"], SUPPLY_UP * vdd, rising=True)
    supply_up = supply_up[supply_up > pulse_start]
    release = xo.crossings(time, wave["logic_rst_n"], vdd / 2, rising=True)
    release = release[release > pulse_start]
    if not len(supply_up) or not len(release):
        print("short por_n: vdd_logic or logic_rst_n never rose after the pulse")
        return False, None, None
    supply_up, release = supply_up[0], release[0]
    if supply_up <= pulse_end:
        print(f"short por_n: vdd_logic was up {(pulse_end - supply_up) * 1e9:.0f} ns "
              "before por_n rose, so the pulse is not short")
        ok = False

    # low through the pulse and the supply's rise
    window = (time >= pulse_start) & (time <= supply_up)
    highest = float(np.max(wave["logic_rst_n"][window]))
    if highest > 0.2 * vdd:
        print(f"short por_n: logic_rst_n reached {highest:.3f} V before vdd_logic was up")
        ok = False
    supply_at_release = float(np.interp(release, time, wave["vdd_logic"]))
    if supply_at_release < SUPPLY_UP * vdd:
        print(f"short por_n: logic_rst_n rose with vdd_logic at {supply_at_release:.3f} V")
        ok = False
    ok = check("short por_n, after the supply's rise", state_at(time, wave, time[-1]), RESET) and ok
    return ok, (supply_up - pulse_end), supply_at_release


def preset(corner, name, presets):
    """Power-up with the latches woken in a given state and por_n low."""
    states = {f"code{bit}": [(0, 1)] for bit in range(4, -1, -1)}
    states["valid"] = [(0, 0)]
    states["done"] = [(0, 0)]
    states["por_n"] = [(0, 0), (POR_RELEASE, 1)]
    time, wave = run(corner, name, states, PRESET_STOP, supply_start=0.5, presets=presets)
    woke = state_at(time, wave, 0.0)
    print(f"{name}: woke with {show(woke)}")
    ok = woke["code"] == presets["code"] and woke["done"] == presets["done"] and woke["valid"] == presets["valid"]
    if not ok:
        print(f"{name}: the latches did not start in the preset state")
    ok = check(f"{name}, por_n low", state_at(time, wave, POR_RELEASE - 10e-6), IN_RESET) and ok
    return check(f"{name}, por_n high", state_at(time, wave, PRESET_STOP - 10e-6), RESET) and ok


def main():
    corner = preload.Corner()
    results, header, block, droop, edge = sequence(corner)
    for name, presets in PRESETS.items():
        results[f"{name}_ok"] = preset(corner, name, presets)
    results["short_por_ok"], supply_late, supply_at_release = short_por(corner)

    print(f"header_off_na = {header * 1e9:.4f}")
    print(f"hold_na = {block * 1e9:.4f}")
    print(f"logic_droop_mv = {droop * 1e3:.1f}")
    print(f"header_edge_ua = {edge * 1e6:.3f}")
    if supply_late is not None:
        print(f"short_por_supply_late_ns = {supply_late * 1e9:.1f}")
        print(f"short_por_release_supply_v = {supply_at_release:.4f}")
    for name, ok in results.items():
        print(f"{name} = {1 if ok else 0}")
    print(f"hold_ok = {1 if all(results.values()) else 0}")


if __name__ == "__main__":
    try:
        main()
    except xo.MeasurementError as err:
        print(f"unit_hold: {err}", file=sys.stderr)
        sys.exit(1)
