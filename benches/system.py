"""Whole-circuit runs with the search logic co-simulated in Icarus.

Run 1 starts with the supply up, the bias at the model's class-C level and the crystal preloaded
4 mV below the detector's trip, releases por_n once the drain has settled, and goes to the trip,
valid and the first step. Run 2
starts one code above the settled code, kicked just above the trip, steps to the settled code,
is kicked below the level where det falls, and goes to det falling, done, det_en low and 100
more clean cycles, over which the supply current is averaged. The logic's
outputs reach the result latches through buffers on the logic's own switched supply, so they
collapse when the header opens, as on silicon.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import cosim
import model
import preload
import trip
import xo

# at 256 points a cycle or more no short step follows a long one at a squarer edge, where
# coarser steps stalled or let a result latch jump to a second solution of the trapezoidal step;
# 512 points ran the same, with a third more points and time; a run that stalls or whose latches
# jump is repeated at 512. The end game stalled or jumped at 256 at ff_1p32v_70c, so it runs at 512
# from the start, and one that stalls or jumps there is repeated at 768 (at ss_1p08v_0c it stalls
# at 512); both runs go at once, each in its own folder and ngspice
POINTS_PER_CYCLE = 256
RETRY_POINTS = (POINTS_PER_CYCLE, 512)
END_GAME_POINTS = (512, 768)

# the squarer's edges take most of the points, so a looser reltol costs little accuracy here
# and saves 40% of the time; the lossless tank check bounds what it costs the envelope
# no klu: with it a result latch jumped to its other state in mid-run with every input at rest
OPTIONS = ".options method=trap reltol=1e-3 abstol=1e-14 chgtol=1e-16 gmin=1e-18 num_threads=1"

RAMP = 100e-6
POR_RELEASE = 300e-6
# run 1 releases por_n once the drain has settled from the kick (within about 20 cycles at tt,
# with xin's dc within 1 mV after two), and starts BELOW_TRIP under the trip, which the
# amplitude crossed at about 1 mV a millisecond with the boost at tt
RUN1_POR_RELEASE = 1.0e-3
# the co-simulated logic confirms the trip over 64 cycles instead of its 256, as the end game
# waits END_WAIT cycles instead of W: the analog chain from the trip to valid is the same, and
# the logic bench runs the full counts in Icarus
CONFIRM_CYCLES = 64
BELOW_TRIP = 0.004
TRIP_TOLERANCE = 0.002
# run 1 gives up when det has not risen within TRIP_WINDOW cycles of the start (the trip came
# about 125 cycles after reset at tt), or valid within VALID_WINDOW cycles of det
TRIP_WINDOW = 300
VALID_WINDOW = CONFIRM_CYCLES + 40
# run 2 starts ABOVE_TRIP over the trip; the search steps about 61 cycles in, and SECOND_KICK
# cycles after the first kick the amplitude is kicked down to BELOW_RELEASE under where det falls;
# det fell 21 to 29 cycles after the step at the three corners, so the logic waits END_WAIT cycles
# after the step before it samples det
ABOVE_TRIP = 0.001
BELOW_RELEASE = 0.008
KICK_START = 1e-6
SECOND_KICK = 66
END_WAIT = 96
FIRST_WAIT = 48
CLEAN_CYCLES = 100
COLLAPSE_CYCLES = 10
# the logic's supply decays through the logic's own leakage once the header opens, which at
# ss_1p08v_0c took about 1.5 ms to pass 0.1 V; it is judged over the last cycles of the window
SUPPLY_END_CYCLES = 20

# result latches, input and output
LATCHES = [("code_in4", "code4"), ("code_in3", "code3"), ("code_in2", "code2"), ("code_in1", "code1"),
           ("code_in0", "code0"), ("valid_in", "clk_valid"), ("done_in", "cal_done")]

SAVED = ["xin", "xout", "gate", "shift", "clk_out", "det", "det_en", "code4", "code3", "code2",
         "code1", "code0", "clk_valid", "cal_done", "vdd_logic", "idd", "ilogic",
         "code_in4", "code_in3", "code_in2", "code_in1", "code_in0", "valid_in", "done_in", "vref"]
PROBES = ["v(xin)", "v(xout)", "v(xdut.xanalog.xcore.gate)", "v(xdut.xanalog.xcore.lsout)",
          "v(clk_out)", "v(det)", "v(det_en)", "v(code4)", "v(code3)", "v(code2)", "v(code1)",
          "v(code0)", "v(clk_valid)", "v(cal_done)", "v(vdd_logic)", "i(vsupply)", "i(vlogic)",
          "v(code_in4)", "v(code_in3)", "v(code_in2)", "v(code_in1)", "v(code_in0)", "v(valid_in)",
          "v(done_in)", "v(vref)"]

LOGIC = """* the logic's output buffers on its switched supply
.subckt logic_buffer state out supply vss
XN1 middle state vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
XP1 middle state supply supply sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u
XN2 out middle vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
XP2 out middle supply supply sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u
Cw out vss 5f
.ends logic_buffer

Xbuffer4 logic_code4 code_in4 logic_supply 0 logic_buffer
Xbuffer3 logic_code3 code_in3 logic_supply 0 logic_buffer
Xbuffer2 logic_code2 code_in2 logic_supply 0 logic_buffer
Xbuffer1 logic_code1 code_in1 logic_supply 0 logic_buffer
Xbuffer0 logic_code0 code_in0 logic_supply 0 logic_buffer
Xbuffer_valid logic_valid valid_in logic_supply 0 logic_buffer
Xbuffer_done logic_done done_in logic_supply 0 logic_buffer
Cdet_en_unused logic_det_en 0 5f

* the logic's leakage (about 30 nA at tt), supply capacitance and clock tree
Vlogic vdd_logic logic_supply 0
XLeak logic_supply 0 0 0 sg13_lv_nmos w=1320u l=0.13u as=449p ad=449p ps=2641u pd=2641u
Clogic logic_supply 0 2p
XNtree tree clk_out 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPtree tree clk_out logic_supply logic_supply sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Ctree tree 0 0.9p
"""


class Corner(preload.Corner):
    pass


def control(stages, tail, step, level):
    """ngspice control lines for a run that ends early at a stage whose node does not rise.

    stages holds (node, window): each node must rise past level within its window, counted
    from the previous node's rise (or from time 0), and the run goes on for tail seconds after
    the last one. The planned end is echoed, so that a run cut short can be told from one
    that stopped where it was meant to.
    """
    stop = sum(window for _, window in stages) + tail + xo.PERIOD
    lines = [f"tran {step:.6g} {stop:.6g} 0 {step:.6g}"]
    setup = []
    indent = ""
    for depth, (node, window) in enumerate(stages):
        setup = [f"let tmark = {0 if depth == 0 else 'tlast'} + {window:.6g}",
                 f"stop when v({node}) > {level:.4g}",
                 "stop when time > $&tmark"]
        if depth == 0:
            lines = setup + lines
        else:
            lines += [indent + "delete all"] + [indent + line for line in setup] + [indent + "resume"]
        lines += [indent + "let tlast = time[length(time) - 1]",
                  indent + f"let vlast = v({node})[length(time) - 1]",
                  indent + "let tend = tmark",
                  indent + f"if vlast > {level:.4g}"]
        indent += "  "
    lines += [indent + "delete all", indent + f"let tend = tlast + {tail:.6g}",
              indent + "stop when time > $&tend", indent + "resume"]
    for depth in range(len(stages)):
        indent = indent[:-2]
        lines.append(indent + "end")
    lines.append('echo "planned_end_s = $&tend"')
    return "\n".join(lines)


def deck(corner, vvp, folder, vcm, ramp, stages, tail, points=POINTS_PER_CYCLE, por_release=POR_RELEASE,
         second=None, initial=""):
    """A whole-circuit deck with the logic bridged in, run through the stages of control()."""
    vdd = corner.vdd
    step = xo.PERIOD / points
    supply = (f"Vsupply vdd_src 0 pwl(0 0 {ramp:.6g} {vdd})" if ramp
              else f"Vsupply vdd_src 0 {vdd}")
    probes = " ".join(PROBES)
    kicks = f" vcm2={second[0]:.6g} tsecond={second[1]:.6g}" if second else ""
    return f"""GATXO whole circuit with the search logic
.include {corner.header}
.include {corner.netlist}
.include {preload.ROOT}/spice/gatxo.spice
.include {preload.ROOT}/benches/parts.spice

* supply with its wiring and decoupling, por_n from the system's reset driver
* a slow por_n edge lets the result latches fight for a microsecond and stalls the time step
{supply}
Rsupply vdd_src vdd 10
Csupply vdd 0 1n
Vpor por_src 0 pwl(0 0 {por_release:.6g} 0 {por_release + 1e-7:.6g} {vdd})
Rpor por_src por_n 1k
Cpor por_n 0 5f

Xref vref 0 reference v={{vref}}
Xiref iref 0 isink i={{iref}}
Xdut vdd 0 xin xout vref iref por_n clk_out det det_en clk_valid cal_done code4 code3 code2 code1 code0
+ vdd_logic code_in4 code_in3 code_in2 code_in1 code_in0 valid_in done_in logic_rst_n gatxo_chip
Cclk clk_out 0 100f
Xpins xin xout 0 pins
Xxtal xin xout xtal_kick vcm={vcm:.6g}{kicks}
{initial}

* search logic
{cosim.deck_lines(vvp, vdd, run_folder=folder, input_cap=0, prefix="logic_")}
Vclk_pin clk_out clk 0
Vrst_pin logic_rst_n rst_n 0

{LOGIC}
{OPTIONS}
.save {probes}
.control
set wr_singlescale
{control(stages, tail, step, 0.9 * vdd)}
wrdata run.dat {probes}
.endc
.end
"""


def run(corner, name, top, params, vcm, ramp, stages, tail, por_release=POR_RELEASE, second=None,
        initial="", points_list=RETRY_POINTS, say=None):
    """One whole-circuit run at the first of points_list that neither stalls nor lets a latch jump.

    say takes the notes of a rerun (stderr by default), so that a run on a second thread can keep
    them until the first has printed its figures.
    """
    say = say or (lambda message: print(message, file=sys.stderr))
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    vvp = cosim.build(folder, top, params)

    # a latch that jumps to the trapezoidal step's second solution is a numerical event, so the
    # run is repeated once at the finer step, where that jump fails the run
    for points in points_list:
        log = xo.run_stepped(lambda points: deck(corner, vvp, folder, vcm, ramp, stages, tail, points=points,
                                                 por_release=por_release, second=second, initial=initial),
                             points_list[points_list.index(points):], folder, "run", say=say)
        cosim.check_log(log)
        time, wave = xo.read_wrdata(folder / "run.dat", SAVED)
        planned = xo.measured(log, "planned_end_s")
        if time[-1] < planned * (1 - 1e-4):
            raise xo.MeasurementError(f"{name}: the run ended at {time[-1]:.6g} s, short of {planned:.6g} s")
        jumps = latch_jumps(time, wave, corner.vdd, RAMP if ramp else 0.0)
        if not jumps:
            return time, wave
        message = f"{name}: result latch changed state against its input: {'; '.join(jumps)}"
        if points == points_list[-1]:
            raise xo.MeasurementError(message)
        say(f"{message}; rerun at {points_list[-1]} points a cycle")


def latch_jumps(time, wave, vdd, after):
    """Every result-latch edge whose input sat on the other side of half supply."""
    missing = [name for pair in LATCHES for name in pair if name not in wave]
    if missing:
        raise xo.MeasurementError(f"latch check: {', '.join(missing)} not saved")
    jumps = []
    for source, latch in LATCHES:
        for rising in (True, False):
            for edge in xo.crossings(time, wave[latch], vdd / 2, rising):
                if edge <= after:
                    continue
                level = np.interp(edge, time, wave[source])
                if (level > vdd / 2) != rising:
                    jumps.append(f"{latch} {'rose' if rising else 'fell'} at {edge * 1e3:.4f} ms "
                                 f"with {source} at {level:.3f} V")
    return jumps


def code_series(wave, vdd):
    """The latched code at every time point."""
    return sum((wave[f"code{bit}"] > vdd / 2).astype(int) << bit for bit in range(5))


def code_at(wave, vdd, index):
    bits = ["1" if wave[f"code{bit}"][index] > vdd / 2 else "0" for bit in range(4, -1, -1)]
    return int("".join(bits), 2)


def first_rise(time, value, level, after=0.0):
    rising = xo.crossings(time, value, level, rising=True)
    rising = rising[rising > after]
    return rising[0] if len(rising) else None


def clean_cycles(time, clock, vdd, start, cycles):
    """True when clk_out has one rising edge a period over the window, each within 1% of 30.5 us."""
    edges = xo.crossings(time, clock, vdd / 2, rising=True)
    edges = edges[(edges >= start) & (edges <= start + (cycles + 0.5) * xo.PERIOD)]
    if len(edges) < cycles:
        return False, len(edges)
    periods = np.diff(edges)
    return bool(np.all(np.abs(periods / xo.PERIOD - 1) < 0.01)), len(edges)


def period_disturbance(time, clock, vdd, step, before, after):
    """Largest change of a clk_out period after a step against the median of the periods before it."""
    edges = xo.crossings(time, clock, vdd / 2, rising=True)
    earlier = edges[(edges < step) & (edges >= step - (before + 0.5) * xo.PERIOD)]
    later = edges[(edges >= step) & (edges <= step + (after + 0.5) * xo.PERIOD)]
    if len(earlier) < before or len(later) < after:
        raise xo.MeasurementError(f"{len(earlier)} clk_out edges before and {len(later)} after the step at "
                                  f"{step:.6g} s, {before} and {after} needed")
    baseline = float(np.median(np.diff(earlier)))
    periods = np.diff(np.concatenate((earlier[-1:], later)))
    worst = int(np.argmax(np.abs(periods - baseline)))
    return float(periods[worst] - baseline)


def amplitude_crossing(time, gate, level, start):
    """Start of the first whole cycle whose gate amplitude exceeds level."""
    cycles = int((time[-1] - start) / xo.PERIOD) - 1
    amplitudes = xo.cycle_amplitudes(time, gate, start, cycles)
    above = np.nonzero(amplitudes > level)[0]
    return start + above[0] * xo.PERIOD if len(above) else None


def excursions(time, xin, vref, start, cycles):
    """Depth of each cycle's trough of xin below vref, which is what the detector reads."""
    stop = start + cycles * xo.PERIOD
    if start < time[0] or stop > time[-1]:
        raise xo.MeasurementError(f"excursion window {start:.6g}..{stop:.6g} s lies outside the run")
    edges = start + xo.PERIOD * np.arange(cycles + 1)
    depth = np.empty(cycles)
    for index, (t0, t1) in enumerate(zip(edges[:-1], edges[1:])):
        keep = (time >= t0) & (time < t1)
        if np.count_nonzero(keep) < 16:
            raise xo.MeasurementError(f"only {np.count_nonzero(keep)} points in the cycle at {t0:.6g} s")
        depth[index] = xo.average(time, vref, t0, t1) - xin[keep].min()
    return edges[:-1], depth


def first_trip(corner, per_volt, trip_xin, trip_gate, gate_dc):
    """Run 1: the crystal kicked 4 mV below the trip with the bias at its class-C level for full
    code with the boost, then por_n, the trip, valid and the first step."""
    vdd = corner.vdd
    stages = [("det", RUN1_POR_RELEASE + TRIP_WINDOW * xo.PERIOD), ("clk_valid", VALID_WINDOW * xo.PERIOD)]
    time, wave = run(corner, "first_trip", "gatxo_cal", {"CONFIRM": CONFIRM_CYCLES}, (trip_gate - BELOW_TRIP) / per_volt,
                     0, stages, 10 * xo.PERIOD, por_release=RUN1_POR_RELEASE,
                     initial=preload.bias_preload(gate_dc, core="xdut.xanalog.xcore"))
    ok = True

    start = RUN1_POR_RELEASE + 4 * xo.PERIOD
    print(f"gate_at_reset_mv = {xo.cycle_amplitudes(time, wave['gate'], start, 5).mean() * 1e3:.2f}")
    early = first_rise(time, wave["det"], vdd / 2)
    if early is not None and early < start:
        print("first trip: det rose in reset or within 4 cycles of its release")
        return False
    t_trip = amplitude_crossing(time, wave["gate"], trip_gate, start)
    t_det = first_rise(time, wave["det"], vdd / 2, after=RUN1_POR_RELEASE)
    if t_trip is None or t_det is None:
        print("first trip: the gate amplitude never reached the trip" if t_trip is None
              else "first trip: det never rose")
        return False
    print(f"t_trip_ms = {t_trip * 1e3:.3f}")
    window = (t_trip - 6 * xo.PERIOD, t_trip - xo.PERIOD)
    print(f"drain_trip_v = {xo.average(time, wave['xout'], *window):.4f}")
    near = (time >= window[0]) & (time <= window[1])
    print(f"drain_trough_trip_v = {wave['xout'][near].min():.4f}")
    print(f"drain_crest_trip_v = {wave['xout'][near].max():.4f}")
    print(f"shift_trip_v = {xo.average(time, wave['shift'], *window):.4f}")

    # det may rise once xin's trough reaches the trip of the detector, which the trip bench
    # measures on a sine; the trough lies a little deeper than the fundamental's amplitude
    cycles = int((t_det - start) / xo.PERIOD) + 1
    begins, depth = excursions(time, wave["xin"], wave["vref"], start, cycles)
    reached = np.nonzero(depth >= trip_xin - TRIP_TOLERANCE)[0]
    if not len(reached) or begins[reached[0]] > t_det:
        print("first trip: det rose while xin's trough was still 2 mV short of the trip")
        ok = False
    at_det = np.searchsorted(begins, t_det) - 1
    print(f"det_trough_mv = {depth[at_det] * 1e3:.2f}")
    print(f"det_gate_mv = {xo.cycle_amplitudes(time, wave['gate'], begins[at_det], 1)[0] * 1e3:.2f}")
    print(f"det_after_trip_cycles = {(t_det - t_trip) / xo.PERIOD:.1f}")

    t_valid = first_rise(time, wave["clk_valid"], vdd / 2)
    if t_valid is None:
        print("first trip: valid never rose")
        return False
    print(f"det_to_valid_cycles = {(t_valid - t_det) / xo.PERIOD:.1f}")
    if t_valid - t_det < CONFIRM_CYCLES * xo.PERIOD:
        print(f"first trip: valid rose less than {CONFIRM_CYCLES} cycles after det")
        ok = False

    after_reset = np.searchsorted(time, start)
    before_valid = np.searchsorted(time, t_valid - xo.PERIOD)
    codes = (code_at(wave, vdd, after_reset), code_at(wave, vdd, before_valid),
             code_at(wave, vdd, len(time) - 1))
    print(f"code_after_valid = {codes[2]}")
    if codes != (31, 31, 30):
        print(f"first trip: codes {codes} after reset, before and after valid, not 31, 31 and 30")
        ok = False

    running, edges = clean_cycles(time, wave["clk_out"], vdd, t_valid - 20 * xo.PERIOD, 20)
    if not running:
        print(f"first trip: clk_out gave {edges} edges in the 20 cycles before valid")
        ok = False
    change = period_disturbance(time, wave["clk_out"], vdd, t_valid, 20, 8)
    print(f"first_step_period_change_ns = {change * 1e9:.1f}")
    return ok


def end_game_kick(per_volt, trip_gate, release_gate):
    """The end game's second kick, as (motional charge step, time)."""
    first, second = trip_gate + ABOVE_TRIP, release_gate - BELOW_RELEASE
    return (second - first) / per_volt, KICK_START + SECOND_KICK * xo.PERIOD


def end_game_run(corner, per_volt, trip_gate, release_gate, settled, gate_dc, say):
    """Run 2's simulation: one code above the settled code with det high, then the step."""
    params = {"START_CODE": settled + 1, "W": END_WAIT, "FIRST_WAIT": FIRST_WAIT}
    stages = [("cal_done", (FIRST_WAIT + END_WAIT + 60) * xo.PERIOD)]
    # det rises on the first kick, just above the trip; once the search has stepped, a second
    # kick takes the amplitude just below where det falls, as the envelope would reach after a
    # long wait at the settled code
    return run(corner, "end_game", "gatxo_cal_endgame", params, (trip_gate + ABOVE_TRIP) / per_volt, 0, stages,
               (CLEAN_CYCLES + COLLAPSE_CYCLES + 3) * xo.PERIOD,
               second=end_game_kick(per_volt, trip_gate, release_gate),
               initial=preload.bias_preload(gate_dc, core="xdut.xanalog.xcore"),
               points_list=END_GAME_POINTS, say=say)


def end_game(corner, kick, settled, time, wave):
    """Run 2's figures: the step, det falling, done, the held code and the clean cycles after."""
    vdd = corner.vdd
    ok = True

    codes = code_series(wave, vdd)
    stepped = np.nonzero(codes == settled)[0]
    if not len(stepped):
        print(f"end game: the code never reached {settled}")
        return False, None
    t_step = time[stepped[0]]
    print(f"step_ms = {t_step * 1e3:.3f}")
    det_rises = xo.crossings(time, wave["det"], vdd / 2, rising=True)
    if not len(det_rises) or det_rises[0] > t_step:
        print("end game: det did not rise before the step")
        ok = False
    if t_step > kick[1] or np.interp(t_step, time, wave["det"]) < vdd / 2:
        print("end game: det was not high at the step, or the step came after the second kick")
        ok = False
    amplitude = xo.cycle_amplitudes(time, wave["gate"], kick[1] + 2 * xo.PERIOD, 5).mean()
    print(f"gate_after_second_kick_mv = {amplitude * 1e3:.2f}")
    t_done = first_rise(time, wave["cal_done"], vdd / 2)
    if t_done is None:
        print("end game: done never rose")
        return False, None
    final = code_at(wave, vdd, len(time) - 1)
    print(f"t_done_ms = {t_done * 1e3:.3f}")
    print(f"final_code = {final}")
    if final != settled:
        print(f"end game: the search ended at code {final}, not at the settled code {settled}")
        ok = False

    det_falls = xo.crossings(time, wave["det"], vdd / 2, rising=False)
    det_falls = det_falls[det_falls > t_step]
    if not len(det_falls) or det_falls[0] > t_done:
        print("end game: det did not fall before done")
        ok = False
    else:
        print(f"det_fall_after_step_cycles = {(det_falls[0] - t_step) / xo.PERIOD:.1f}")
    det_en_falls = xo.crossings(time, wave["det_en"], vdd / 2, rising=False)
    if not len(det_en_falls) or abs(det_en_falls[-1] - t_done) > 2e-6:
        print("end game: det_en did not fall with done")
        ok = False

    start = t_done + COLLAPSE_CYCLES * xo.PERIOD
    stop = start + CLEAN_CYCLES * xo.PERIOD
    if time[-1] < stop:
        print(f"end game: the run ended before the {CLEAN_CYCLES} cycles after done")
        return False, None
    logic_supply = xo.average(time, wave["vdd_logic"], stop - SUPPLY_END_CYCLES * xo.PERIOD, stop)
    print(f"vdd_logic_after_done_v = {logic_supply:.4f}")
    print(f"vdd_logic_window_v = {xo.average(time, wave['vdd_logic'], start, stop):.4f}")
    if logic_supply > 0.1:
        print(f"end game: the logic's supply had not collapsed {CLEAN_CYCLES + COLLAPSE_CYCLES} cycles after done")
        ok = False
    held = {code_at(wave, vdd, index) for index in range(np.searchsorted(time, t_done + 1e-6), len(time))}
    if held != {final}:
        print(f"end game: the held code moved after done ({sorted(held)})")
        ok = False

    running, edges = clean_cycles(time, wave["clk_out"], vdd, start, CLEAN_CYCLES)
    print(f"clean_edges = {edges}")
    if not running:
        print(f"end game: clk_out was not clean over the {CLEAN_CYCLES} cycles after done")
        ok = False
    change, mean = xo.envelope_change(time, wave["gate"], start, CLEAN_CYCLES)
    print(f"gate_after_done_mv = {mean * 1e3:.2f}")
    # printed only: the bias is still recovering from the kicks here, which lifts the envelope
    print(f"gate_change_after_done_uv = {change * 1e6:.1f}")

    total = -xo.average(time, wave["idd"], start, stop)
    logic = xo.average(time, wave["ilogic"], start, stop)
    return ok, (total, logic)


def main():
    corner = Corner()
    drift, _ = preload.lc_drift(corner, options=OPTIONS, points=POINTS_PER_CYCLE)
    print(f"lc_drift_uv = {drift * 1e6:.3f}")
    if drift > 10e-6:
        raise xo.MeasurementError(f"integration adds {drift * 1e6:.1f} uV per 100 cycles, more than 10")

    per_volt, gate_over_xin = preload.kick(corner)
    trip_xin = trip.rise(corner)
    trip_gate = trip_xin * gate_over_xin
    print(f"trip_gate_mv = {trip_gate * 1e3:.2f}")
    fall = trip.ramp(corner, "ramp_down", trip.ramp_points(trip_xin, trip.FALL), False)
    release_gate = fall["amplitude"] * gate_over_xin
    print(f"release_gate_mv = {release_gate * 1e3:.2f}")

    # both runs start the bias at the model's class-c level for their code and amplitude, because a
    # kick from the rest bias, or during the supply ramp, swung the drain to a rail that the slow
    # servo left only after hundreds of cycles (ss_1p08v_0c, schematic)
    corner_model = model.corner_model(os.environ)
    oscillator = corner_model.oscillator
    start_state = model.gm.BOOST if model.gm.BOOST in oscillator.dac_current else 31
    try:
        gate_start = oscillator.operating(start_state, trip_gate - BELOW_TRIP)[0]
    except model.gm.ModelError as err:
        raise xo.MeasurementError(f"no class-c gate level from the model ({err})") from err
    print(f"gate_dc_model_first_trip_v = {gate_start:.4f}")
    search = corner_model.search(trip_gate, release=release_gate)
    settled = search.code
    gate_end = None
    if not search.timed_out:
        try:
            gate_end = oscillator.operating(settled + 1, trip_gate + ABOVE_TRIP)[0]
        except model.gm.ModelError as err:
            raise xo.MeasurementError(f"no class-c gate level from the model ({err})") from err

    # the two runs share nothing but the corner's shared runs, so the end game runs on a second
    # thread while run 1 goes on here; its notes wait until run 1 has printed its figures
    notes = []
    with ThreadPoolExecutor(max_workers=1) as pool:
        later = None if gate_end is None else pool.submit(
            end_game_run, corner, per_volt, trip_gate, release_gate, settled, gate_end, notes.append)
        ok = first_trip(corner, per_volt, trip_xin, trip_gate, gate_start)
        ran = later.result() if later is not None else None
    for note in notes:
        print(note, file=sys.stderr)

    print(f"settled_code = {settled}")
    if ran is None:
        print("end game: the model's search ends on its first-trip timeout, so no step ends it")
        ended, current = False, None
    else:
        print(f"gate_dc_model_end_game_v = {gate_end:.4f}")
        ended, current = end_game(corner, end_game_kick(per_volt, trip_gate, release_gate), settled, *ran)
    ok = ok and ended

    if current is None:
        print(f"no supply current: the end game did not reach {CLEAN_CYCLES} cycles after done")
        print("function_ok = 0")
        return
    total, logic = current
    print(f"idd_analog_na = {(total - logic) * 1e9:.2f}")
    print(f"idd_logic_na = {logic * 1e9:.3f}")
    print(f"idd_na = {total * 1e9:.2f}")
    print(f"function_ok = {1 if ok else 0}")


if __name__ == "__main__":
    try:
        main()
    except (xo.MeasurementError, cosim.CosimError) as err:
        print(f"system: {err}", file=sys.stderr)
        sys.exit(1)
