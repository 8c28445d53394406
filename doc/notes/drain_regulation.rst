Drain regulated against vref
============================

A variant of the core was built in which the R_b line is driven by a slow transconductor that holds the filtered drain near vref, in place of the two-follower level shift.
The follower copy stacks three thresholds, so the drain at the trip spreads by 0.38 V over the corners, and the regulator was meant to remove that spread.
The variant is not in the core, because its preloaded transient does not start at ff_1p32v_70c with trapezoidal integration and its bias settles too slowly for the settle bench.

Circuit
-------

M1, Cc, the R_b and R_x lines and the drain filter are unchanged.
The followers, their five sinks and the pull-down from the gate are removed.

================ ================================================ ==========================
part             devices                                          purpose
================ ================================================ ==========================
tail             one nbias unit, sg13_hv_nmos w=1 um l=4 um       2 nA
input pair       sg13_lv_nmos w=1 um l=2 um, two on filt, one     drain about 30 mV below
                 on vref                                          vref
mirrors          sg13_lv_pmos w=0.15 um l=0.13 um,                symmetric output, 1 nA
                 sg13_hv_nmos w=0.3 um l=0.45 um                  each branch
lag network      3.84 mm of rhigh (11 Mohm at tt) in eight        zero near 350 Hz
                 pieces to 40 pF of cap_cmim, from the output
================ ================================================ ==========================

The regulator draws 4 nA, twice its 2 nA tail (2.03 nA at tt). At full code with the crystal at rest the whole supply current at tt falls from 300.0 to 280.2 nA (core and dac alone, operating point).
Its output (lsout) reaches 0.01 V at the 400 mV preload, so the class-C gate DC never limits it.

Three constraints set the values.

- The output impedance must stay near 10 Mohm at the crossover. A first version with a 60 Mohm line and 10 pF left the lsout node loaded by the distributed capacitance of the R_b and lag lines, which added 25 to 30 degrees of lag near 1 kHz and gave -19 degrees of margin (biasloop, tt). The same version, run with the earlier thin-oxide nbias unit, let 0.26 V of 32 kHz ripple reach lsout at ff_1p32v_70c, where it clipped at the sink and held the drain at 0.44 V.
- The biasloop bench required the loop phase at 1 Hz to lie within 30 degrees. Mirrors of 2 to 4 um length gave the regulator a DC gain of several hundred with its pole below 1 Hz, and the bench rejected the loop at -58 to -84 degrees. The minimum-length mirrors set the DC gain to 14 to 17 and the phase at 1 Hz to 6 to 12 degrees. The bench has since been changed to sweep from 10 mHz and to judge the feedback sign against the slope of the gain there, so an integrating loop is no longer rejected.
- At the trip the drain trough must stay at or above 0.1 V, and at 1.08 V the crest at or below 0.93 V. A 6:1 input pair (drain 0.534 V at rest) left the troughs at 0.06 to 0.08 V at tt, so the 2:1 pair was kept.

Results
-------

All figures are schematic, with the dac block's thick-oxide nbias unit and gate switches.
The present core was run as it stands, with thick-oxide level-shift sinks.

.. list-table:: operating point and small-signal benches, full code
   :header-rows: 1

   * - figure
     - tt
     - ss_1p08v_0c
     - ff_1p32v_70c
   * - drain at rest, present core (V)
     - 0.784
     - 0.999
     - 0.526
   * - drain at rest, regulated (V)
     - 0.568
     - 0.567
     - 0.568
   * - negres, present core (kOhm)
     - 333.9
     - 277.8
     - 317.2
   * - negres, regulated (kOhm)
     - 333.5
     - 323.4
     - 317.3
   * - biasloop worst margin over codes 16 to 31, present core (deg)
     - 54.6
     - not measured
     - 53.1
   * - biasloop worst margin over codes 16 to 31, regulated (deg)
     - 68.7
     - 79.6
     - 65.7

The present core's biasloop run at ss_1p08v_0c stops at code 19, where the operating point gives a loop gain of 0.086 at 1 Hz.
That operating point was ngspice's transient fallback and not a rest state (see Operating point of the bias-loop bench). With seeded operating points and the detector on, the present core gives 61.2 deg at ss_1p08v_0c (biasloop, schematic).

.. list-table:: preloaded at full code, core and dac alone, regulated
   :header-rows: 1

   * - figure
     - tt
     - ss_1p08v_0c
     - ff_1p32v_70c
   * - gate amplitude (mV)
     - 322
     - 304
     - 323
   * - drain DC (V)
     - 0.548
     - 0.552
     - 0.513
   * - drain trough (V)
     - 0.106
     - 0.132
     - 0.066
   * - drain crest (V)
     - 0.896
     - 0.879
     - 0.876
   * - gate DC (V)
     - 0.075
     - 0.147
     - 0.023
   * - cycles to settle
     - 300
     - 450
     - 300

The ff_1p32v_70c run used gear integration, which damps the envelope, so its drain levels stand but its amplitude does not.
The drain at the trip now lies within 0.513 to 0.552 V over the corners, against 0.37 to 0.75 V with the followers and the earlier thin-oxide dac units.
At full code the amplitude grows by about 2 mV per 100 cycles at tt and ss_1p08v_0c, and it reached 332 mV after 888 cycles at tt with the 6:1 pair.

At code 19 the envelope was measured over 100 cycles once the bias had settled (300 cycles at tt, 400 at ss_1p08v_0c). It grows by 0.9 mV (tt) and 0.8 mV (ss_1p08v_0c) from 250 mV, and falls by 0.7 mV (tt) and 0.2 mV (ss_1p08v_0c) from 400 mV, where the slow-corner drain was still rising. Code 19 was not run at ff_1p32v_70c.

Failures
--------

- With trapezoidal integration every regulated variant stops at 0.1 ns at ff_1p32v_70c with a time step too small on the drain filter line, after a singular-matrix warning on the same line at the operating point. The present core runs with the same options. Finer steps (150 to 330 points a cycle) and abstol from 1e-13 to 1e-15 did not help.
- The regulator slews at about 2 nA into 40 pF, so the drain takes 300 to 450 cycles to settle after a preload, while the settle bench measures from cycle 120. After 120 cycles at full code the drain is still at 0.32 to 0.46 V with troughs of 2 to 24 mV. At code 19 and ss_1p08v_0c the drain needs about 400 cycles from either preload.
- The class-C gate DC, and with it lsout, is 0.011 V at the 400 mV preload at tt. An lsout of 0.15 V at ff_1p32v_70c cannot be reached by any driver of the R_b line, because the line carries no DC current.
- The trough at ff_1p32v_70c is 0.07 to 0.08 V, below 0.1 V.
- The lag network costs 40 pF of cap_cmim and 3.8 mm of rhigh.
- The minimum-length mirrors set the drain target through their matching, which was not simulated.
