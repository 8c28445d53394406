First drain servo
=================

A first drain servo was simulated in place of the follower level shift and is not in the circuit yet, because it misses the core start-up time and does not settle after the preloads.
This note records it for the next attempt.

The gate bias line R_b is driven from lsout, whose level is split by frequency.
A follower copy of the filtered drain (XF1 with one 2 nA nbias sink, XS1) is coupled to lsout through C_s (5 pF of cap_cmim), so the bias loop keeps its proportional path.
The DC of lsout is set by the servo, a symmetric OTA that compares filt with vref and drives lsout directly.
Below the zero gm/C_s (about 200 Hz) the loop is proportional-integral, so the drain sits at the servo's balance point whatever the gate DC must be.
M1, Cc, R_b, R_x and R_f are unchanged.

================ ================================================ ====================================
part             devices                                          purpose
================ ================================================ ====================================
tail             XT, sg13_hv_nmos w=1 um l=26 um from nbias       0.41 nA, gm 5.8 to 6.8 nS
input pair       XIP sg13_lv_nmos w=5 um on filt, XIN w=1 um on   balance with filt about 70 mV below
                 vref, both l=2 um                                vref
mirrors          sg13_hv_pmos and sg13_hv_nmos, w=1 um l=0.9 um   lsout pulled to within 10 mV of vss
clamp            XK, sg13_lv_pmos w=1 um l=1 um from lsout to     sinks lsout while the drain is
                 vss, gate on filt                                collapsed at power-up
================ ================================================ ====================================

Drain target
------------

The target is set by the ratio of the input pair and not by a fraction of vref.
At equal branch currents the wide device needs n·UT·ln(5) less gate voltage, so the drain settles about 70 mV below vref.
A rhigh divider from vref would need about 600 Mohm for 1 nA, some 200 mm of 0.5 um line, and was not used.
The ratio costs no current or area, but the target then depends on the slope factor of the pair and on its mismatch, which was not simulated.
An 8:1 pair put the balance at 0.503 to 0.506 V at the three corners, and the 5:1 pair at 0.528 to 0.530 V (servo alone, its tail mirrored from a 2 nA nbias diode, DC sweep, schematic).
The transconductance at balance is 6.4 nS at tt, 6.8 nS at ss_1p08v_0c and 5.8 nS at ff_1p32v_70c in the same sweep.

Output stage
------------

Mirrors of 10 um length gave a DC gain of 1,000 to 2,700 at lsout of 0.2 to 0.4 V.
The servo's output pole then fell below 0.2 Hz, the bias loop became a double integrator at the bottom of the bias-loop sweep, and the bench rejected it as positive feedback (phase 69 deg at 10 mHz with a gain slope of 1.14, ss_1p08v_0c).
At l=0.9 um the gain is 100 to 144 at lsout of 0.2 to 0.4 V and 24 to 44 at 0.1 V, with the output pole near 2 Hz.

Start-up
--------

During the supply ramp the drain rises to vdd before the gate is biased, and the fast path lifts lsout to 0.58 V (tt).
At the same time xin rises from 0.24 to 0.59 V through R_x and lifts the gate through Cc.
The gate then overshoots, the drain collapses to 20 mV and the servo can only sink its 0.4 nA tail, so the core settled after 18 ms at tt (powerup, schematic).
The clamp XK conducts only when filt lies a pmos Vsg below lsout, which happens only with the drain collapsed, and pulls lsout down through the R_b line's charge.
It carries 16 fA at rest at ff_1p32v_70c.
With the clamp the start-up takes 10.07 ms at tt, 10.99 ms at ss_1p08v_0c and 8.24 ms at ff_1p32v_70c (powerup, schematic), and the remaining time is the servo slewing C_s back as the drain recovers (0.44 V on 5 pF at 0.42 nA).
A 4 pF C_s shortened ss_1p08v_0c only to 10.3 ms and was not kept.
tt and ss_1p08v_0c therefore still miss the 10 ms limit.

Operating point
---------------

From a zero start ngspice finds the rest state of the whole circuit at some corners and codes and not at others, and the pattern changes with any device size (mirror lengths of 0.8 to 8 um tried, negres deck).
The previous core shows the same behaviour in an operating-point copy of the negres deck (tt at codes 31 and 16, ss_1p08v_0c at codes 19 and 16), so it is not new, but the servo makes it more frequent.
A supply sweep from 0.5 V reached the rest state at ss_1p08v_0c where the operating point had failed, but one from 0 V stalled at 0.23 V, and the operating point of a following analysis starts from zero again.
The bias-loop bench seeds each code from the code above, and with the servo even a seeded code can fail.
With the final core (clamp included) the bench stopped at code 23 at tt (no DC operating point, codes 31 to 24 gave 72.7 to 66.4 deg), at code 30 at ss_1p08v_0c and with a loop gain that never fell below 1 at ff_1p32v_70c.
Run at reltol=1e-4 it gave every code at ff_1p32v_70c (worst 56.2 deg at code 16, crossing 2068 Hz), but stopped at code 31 at tt and at code 30 at ss_1p08v_0c, where the operating point converged and the AC loop transmission was not credible (a gain of 6.5 at 1 MHz, against 0.005 at code 31).
Before the clamp was added the bench gave every code at tt (worst 56.9 deg at code 16, crossing 1684 Hz).
Trying both tolerances at each code did not help, so the bench is unchanged, and the bias-loop row is open at every corner for the final core.

Preloaded runs
--------------

The settle bench now measures from cycle 200 and fails unless every cycle mean of the drain from cycle 200 to the end of the window lies within 5 mV of the window's last tenth.
At tt it found code 18 (trip 319.1 mV, release 310.1 mV at the gate), and the 250 mV preload failed that check (settle, schematic).
The kick leaves the gate DC at its rest level (0.24 V), so M1's class-C current pulls the drain down to 0.30 V within ten cycles, with its trough at 10 mV.
The fast path takes lsout to 0.03 V, but the gate DC can only follow through R_b, and the R_b current (about 1.7 nA) then charges lsout back up, because the servo sinks at most its 0.4 nA tail and the follower's copy node is already at vss.
The gate DC falls only from 0.16 V to 0.10 V over 300 cycles, and the drain was still rising through 0.40 V (trough 82 mV) at the end of the run, with lsout at 0.083 V.
The growth and decay rows were therefore not measured with the servo.
The clamp does not act here, because filt stays above lsout.
The remedies are to preload the gate, lsout and C_s at the class-C level of the preloaded amplitude, or to give the servo a sink that opens while the drain is low, and neither has been tried.

Results
-------

All figures are schematic.

.. list-table:: rest state and small-signal benches
   :header-rows: 1

   * - figure
     - tt
     - ss_1p08v_0c
     - ff_1p32v_70c
   * - drain at rest, code 31 (V)
     - 0.530
     - 0.529
     - 0.529
   * - drain at rest, code 19 (V)
     - 0.530
     - 0.528
     - 0.529
   * - lsout at rest, code 31 (V)
     - 0.269
     - 0.329
     - 0.197
   * - follower current (nA)
     - 2.02
     - 2.00
     - 2.07
   * - servo current (nA)
     - 0.84
     - 0.82
     - 0.88
   * - negres (kOhm)
     - 333.4
     - 323.2
     - 317.6
   * - biasloop worst margin (deg), code, crossing (Hz)
     - 56.9, 16, 1684 (without the clamp)
     - not measured
     - 56.2, 16, 2068 (reltol=1e-4)
   * - core start-up after the supply ramp (ms)
     - 10.07
     - 10.99
     - 8.24

The drain at rest comes from the operating points of the negres and bias-loop decks, with the currents from the same operating points.
The previous core drew about 14 nA in its level shift and put the drain at rest at 0.784, 0.999 and 0.526 V.
