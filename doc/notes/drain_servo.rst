Drain servo
===========

The gate bias line R_b is driven from lsout, whose level is split by frequency.
A follower copy of the filtered drain (XF1 with one 2 nA nbias sink, XS1) is coupled to lsout through C_s (5 pF of cap_cmim), so the bias loop keeps its proportional path.
The DC of lsout is set by the servo, an OTA that compares filt with vref and drives lsout directly.
Below the zero gm/C_s (about 200 Hz) the loop is proportional-integral, so the drain sits at the servo's balance point whatever the gate DC must be.
A slew boost sinks up to 4 nA from lsout while the drain lies more than about 50 mV below its target, and carries no current at rest.
M1, Cc, R_b, R_x and R_f are unchanged.

================ ================================================ ====================================
part             devices                                          purpose
================ ================================================ ====================================
fast path        XF1 sg13_lv_nmos w=0.15 um l=40 um, XS1 one      copy of filt, AC-coupled to lsout
                 nbias unit, XCs 5 pF
tail             XT, sg13_hv_nmos w=1 um l=26 um from nbias       0.42 nA, gm 5.8 to 6.8 nS
input pair       XIP sg13_lv_nmos w=5 um on filt, XIN w=1 um on   balance with filt about 70 mV below
                 vref, both l=2 um                                vref
mirrors          sg13_hv_pmos and sg13_hv_nmos, w=1 um l=0.9 um   DC gain near 100, lsout within
                                                                  10 mV of vss
boost sense      XXP (i1), XXN (i2/4), diode XXD on xlow          excess of i2/4 over i1
boost output     XBM (10 times XXD), XBD, XBS (4 times XBD),      sink on lsout, bounded at 4 nA
                 XBK 0.13 nA dead zone, XBL1 and XBL2 in series
================ ================================================ ====================================

Drain target
------------

The target is set by the ratio of the input pair and not by a fraction of vref.
At equal branch currents the wide device needs n·UT·ln(5) less gate voltage, so the drain settles about 70 mV below vref.
A rhigh divider from vref would need about 600 Mohm for 1 nA, some 200 mm of 0.5 um line, and was not used.
The ratio costs no current or area, but the target then depends on the slope factor of the pair and on its mismatch, which was not simulated.
At rest the drain sits at 0.530 V at tt, 0.529 V at ss_1p08v_0c and 0.529 V at ff_1p32v_70c (negres, schematic).
The transconductance at balance (6.4 nS at tt, 6.8 nS at ss_1p08v_0c and 5.8 nS at ff_1p32v_70c) and the DC gains below come from DC sweeps of the OTA alone with the first servo's sizes, which this one keeps.

Output stage
------------

Mirrors of 10 um length gave a DC gain of 1,000 to 2,700 at lsout of 0.2 to 0.4 V.
The servo's output pole then fell below 0.2 Hz, the bias loop became a double integrator at the bottom of the bias-loop sweep, and the bench rejected it as positive feedback (phase 69 deg at 10 mHz with a gain slope of 1.14, ss_1p08v_0c).
At l=0.9 um the gain is 100 to 144 at lsout of 0.2 to 0.4 V and 24 to 44 at 0.1 V, with the output pole near 2 Hz.
The mirrors are thick-oxide devices, because thin-oxide ones of this size leak about as much as they carry at ff_1p32v_70c.

Slew boost
----------

The servo alone can sink only its tail current, 0.42 nA.
While lsout must fall and the follower's copy node is already at vss, lsout then moves at tail/C_s, about 84 mV/ms, and the drain recovers no faster.
The boost senses the servo's own branch currents.
xlow is pulled up by a copy of i1 (the filt side) and down by a quarter of i2 (the vref side).
At rest i1 is the larger, so xlow sits a few mV below vdd and the diode XXD carries nothing.
Once i2 exceeds four times i1, about n·UT·ln(4) (some 50 mV) below the target, XXD takes the excess, and XBM and XBS mirror it forty times into a sink on lsout.
With the drain collapsed the excess is a quarter of the tail, and XBL1 and XBL2 in series with XBS bound the sink at 4 nA, so the drain recovers at up to 0.8 V/ms.
The sink rises smoothly with the error, because XXD holds xlow a diode drop below vdd instead of letting it swing to the rail.

Four earlier versions of the boost failed (schematic throughout).

- A matching source for a high drain, switched the same way, drove a relaxation oscillation of the drain between about 0.5 and 0.74 V with a period near 4 ms (powerup, tt). R_f delays filt by tens of microseconds, and at 0.4 V/ms that uses up the 50 mV dead band on each side. With a sink alone, an overshoot above the target is taken back by the linear servo, so the source was dropped.
- A sink switched by an inverter on xlow stalled the time step of the 250 mV preload at 250 points a cycle at tt, six cycles after the kick, where the drain fell through the boost's threshold. The run was stopped during its retry at 290 points, and the diode on xlow replaced the inverter, so that no rail-to-rail edge remains.
- Without XBK, XXD's off current at ff_1p32v_70c (about 1 pA with xlow 20 mV below vdd) came out of XBS as a 69 pA sink at rest, which moved the drain at rest to 0.541 V (negres operating point). XBK takes up 0.13 nA before XBD conducts.
- Without XBL1 and XBL2, Newton, gmin and source stepping failed from a zero start at tt and ss_1p08v_0c in the negres deck and at tt in the model's loss deck, and the transient fallback then reported a collapsed or rising drain (0.13 V and 0.70 V). Unbounded, a Newton iterate with xlow far below vdd asks microamperes of lsout, which is the likely cause. With the limit every operating point of the negres deck (all three corners, with and without a nodeset on the drain) and of the model's operating and loss decks at tt converged without the fallback (copies of the decks run outside the benches).

Start-up
--------

During the supply ramp the drain rises to vdd before the gate is biased, and the fast path lifts lsout to 0.58 V (tt).
xin then rises from 0.24 V to 0.6 V over about 5 ms through R_x and lifts the gate through Cc, which needs a sink of 1 to 2 nA at lsout through R_b, and the drain collapses.
The boost holds lsout low while the drain is collapsed and brings the drain back as soon as the xin ramp slows.

Preloaded runs
--------------

A preload leaves the gate DC at its rest level, so M1's class-C current pulls the drain down within ten cycles, and lsout falls to its floor through the fast path and the boost.
The gate DC must then fall to its class-C level through R_b, with only the gate's own voltage across the line, so the last part of the approach takes a few time constants of R_b and the gate's capacitance (about 90 cycles at ss_1p08v_0c).
At the 400 mV preload at ss_1p08v_0c (code 16) the gate DC ends at 25 mV, and the drain stayed within 5 mV of its rest value only from cycle 251 on.
The settle bench therefore measures from cycle 200 only if every cycle mean of the drain from there to the end of the window lies within 5 mV of the window's last tenth, and otherwise repeats the run once with its window starting 100 cycles past the cycle where the drain settled, at most 500.
It prints the cycle from which the drain stays within 5 mV, the settling cycles used, and the drain DC, trough and crest, the gate DC and lsout over the measurement window at both preloads.
A last run at full code and the trip amplitude prints the same levels for the drain headroom at the first trip.
In the first cycle after the kick the gate DC lay below its rest level by about the preloaded amplitude (-0.095 V at 400 mV, ss_1p08v_0c), probably because the kick across the motional capacitor leaves its charge on xin until R_x restores it.
The kick is part of every preloaded run and was not changed.

Operating point
---------------

The bias-loop bench seeds each code with the rest state of the code above.
With the drain servo, Newton diverged from that seed at code 25 at tt (node voltages went to nan and the transient fallback stalled), while the same deck converged from a zero start with dynamic gmin stepping.
Each of the bench's three solves (closed loop, broken loop, AC) therefore tries the seed first and a zero start after it, and each result is still checked as before: no transient operating point in the broken loop or the AC run, and less than 1 mV across the break inductor.
With that fallback the core before its last two changes gave every code at all three corners, but the final core still fails at one code at tt and one at ss_1p08v_0c (see Results), so the fallback is not a cure.
The negres deck starts the drain and filt at 0.53 V with a nodeset, because with M1 at w=0.5 um its operating point failed from a zero start at tt and ss_1p08v_0c and the transient fallback reported a drain that was not at rest; with the final core and the 1 um M1 it converges with and without the nodeset, to the same figures.
The model bench's operating and loss decks have no such nodeset.

Current and loss
----------------

The servo's supply current is the sum of its pmos devices on vdd at the end of the power-up run.
The loss that the core adds at full code is 35.9 kOhm at tt (held-gate AC deck of the model bench, detector off, schematic), against 25 kOhm budgeted.
Runs with one line at a time replaced by a resistor without capacitance show how little of it comes from the lines: R_b 3.4 kOhm, R_x 1.4 kOhm and R_f 0.9 kOhm.
R_f of 20.5 mm instead of 10.2 mm, or without its 1 pF, changed the loss by less than 0.2 kOhm.
M1's output conductance alone is 96 nS at tt, about 13 kOhm at the drain's 13 pF, and most of the rest lies with the DAC's output conductance, so the loss budget cannot be met within the servo.

First servo
-----------

The first servo was the OTA and fast path above without the boost, and with a clamp XK (sg13_lv_pmos w=1 um l=1 um from lsout to vss, gate on filt) for the collapsed drain at power-up.
It held the drain at 0.53 V at rest at every corner, but failed three benches (all schematic).

The core start-up took 10.07 ms at tt, 10.99 ms at ss_1p08v_0c and 8.24 ms at ff_1p32v_70c (powerup), against 10 ms.
The clamp conducted only while filt lay a pmos Vsg below lsout, and after it let go the servo slewed C_s back at its tail current (0.44 V on 5 pF at 0.42 nA), so the drain rose at about 75 mV/ms from 4 to 10 ms.
A 4 pF C_s shortened ss_1p08v_0c only to 10.3 ms.
The fix is the slew boost, and the clamp was removed.

The 250 mV preload of the settle bench did not settle at tt (code 18).
The drain fell to 0.30 V within ten cycles, the fast path took lsout to 0.03 V, and the R_b current (about 1.7 nA) then charged lsout back up, because the servo sank at most its tail and the follower's copy node was at vss.
The drain was still rising through 0.40 V at the end of the run, and the growth and decay rows were not measured.
The clamp did not act there, because filt stayed above lsout.
The fix is the slew boost, with the repeated run with more settling cycles.

The bias-loop bench stopped at code 23 at tt with no DC operating point, at code 30 at ss_1p08v_0c, and at ff_1p32v_70c with a loop gain that never fell below 1.
Run at reltol=1e-4 it gave every code at ff_1p32v_70c but stopped at tt and ss_1p08v_0c, and before the clamp was added it gave every code at tt.
The fix is the zero-start fallback of each solve and the bounded boost.

Results
-------

All figures are schematic and come from the project's benches on the final core, except where a run is named as earlier.

.. list-table:: rest state, start-up and small-signal benches
   :header-rows: 1

   * - figure
     - tt
     - ss_1p08v_0c
     - ff_1p32v_70c
   * - drain at rest, full code (V, negres)
     - 0.530
     - 0.529
     - 0.529
   * - gate and lsout at rest, full code (V, negres)
     - 0.269
     - 0.329
     - 0.197
   * - negative resistance at full code (kOhm, negres)
     - 333.4
     - 323.2
     - 317.6
   * - core start-up after the supply ramp (ms, powerup)
     - 4.70
     - 6.53
     - 3.14
   * - follower and servo current (nA, powerup)
     - 3.01 (2.02 and 0.99)
     - 2.97 (2.00 and 0.97)
     - 3.12 (2.07 and 1.05)
   * - worst bias-loop margin (deg), code, crossing (Hz)
     - 59.6 at code 18, then no operating point at code 17
     - 74.6 at code 28, then no operating point at code 27
     - 56.2, 16, 2065

The bias-loop bench found no operating point for the final core at code 17 at tt and code 27 at ss_1p08v_0c, from the code above's seed and from a zero start (Newton, gmin and source stepping and the 50 ms transient fallback all failed).
A 1e-4 reltol with gear integration and a seed of the core's nodes alone did not help at code 17 at tt.
The boost carries no current at rest, so its last two changes (XBK and the limit) leave the loop's small-signal path unchanged, and the core before them gave every code: 56.9 deg at code 16 at tt (crossing 1682 Hz, boost switched by an inverter) and 59.2 deg at code 16 at ss_1p08v_0c (crossing 1362 Hz, same core), and 55.5 deg at code 16 at ff_1p32v_70c without XBK and the limit.
The bias-loop row therefore stays open at tt and ss_1p08v_0c for the final core.

.. list-table:: preloaded runs at the settled code (settle)
   :header-rows: 1

   * - figure
     - tt, code 18
     - ss_1p08v_0c, code 16
   * - drain within 5 mV from cycle, 250 mV
     - 190
     - 183
   * - growth over 100 cycles at 250 mV (uV)
     - 776.9
     - 290.3
   * - drain DC, trough, crest at 250 mV (V)
     - 0.524, 0.200, 0.797
     - 0.523, 0.215, 0.788
   * - gate DC and lsout at 250 mV (V)
     - 0.088, 0.087
     - 0.142, 0.139
   * - drain within 5 mV from cycle, 400 mV
     - 243, over the 200 settling cycles
     - 274, with 400 settling cycles
   * - decay over 100 cycles at 400 mV (uV)
     - 927 (not valid, drain unsettled)
     - 1141.7
   * - drain DC, trough, crest at 400 mV (V)
     - 0.478, 0.013, 0.906 (cycles 200 to 300)
     - 0.517, 0.061, 0.927
   * - gate DC and lsout at 400 mV (V)
     - 0.012, 0.002 (cycles 200 to 300)
     - 0.027, 0.026

The tt run was made before the repeated run with more settling cycles was added, so it stopped at the 400 mV preload, and its 400 mV figures are read from that run's waveform.
There the gate DC was still falling toward vss with lsout at its floor, and the drain was drain-limited (trough 13 mV) at 0.48 V.
This is the case of the class-C gate DC reaching vss near the preloaded amplitude with the 1 um M1, which the servo cannot move, because no driver of R_b can hold the gate below vss.
At ss_1p08v_0c the 300 mV drive also needed more settling cycles (drain unsettled at cycle 212), and the bench then ran past its 40 minutes, so signoff stopped it before the I1/I0 figure and the run at the trip amplitude; the growth and decay figures above come from that run's log, and signoff recorded the rows as not measured.
The drain headroom at the first trip is therefore not measured yet, and the settle bench needs either a longer time limit or fewer settling cycles, for example a preload of the gate's class-C level.
The settle bench was not run at ff_1p32v_70c.

With M1 at w=0.5 um (scratch runs of the negres deck, not kept) the servo holds the drain at 0.531 V at tt, 0.529 V at ss_1p08v_0c and 0.530 V at ff_1p32v_70c, with lsout at 0.310, 0.375 and 0.235 V.
At tt and ss_1p08v_0c that operating point needed the nodeset on the drain that the negres deck now carries.
The power-up bench on the same scratch core settled in 4.55 ms at tt, 6.38 ms at ss_1p08v_0c and 3.08 ms at ff_1p32v_70c.
