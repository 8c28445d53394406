Drain dip at the boost release
==============================

The boost group's gate net gb is held at pbias by the on switch and the 20 pF reservoir XCgb until valid rises.
The off switch then pulls gb up to vdd through the release limiter, a lv PMOS mirror of pbias of about 0.85 nA at tt.
gb therefore rises at about 40 mV/ms, and the boost current falls by e in about 20 cycles instead of at once.
Once the boost is down to about 5% of its current, a unit-sized sense PMOS on gb loses against a 0.4 nA nbias sink, and the finisher switch beside the limiter takes gb to vdd.

The codestep bench preloads the crystal at the detector's trip with full code and the boost, and then raises valid with the code going from 31 to 30 on the same edge, as the logic does.
It reports the drain's largest excursion of its cycle mean from the final value, and the cycles until the mean stays within 5 mV of it.

Cause
-----

The boost group carries about 410 nA at tt, so the class-C gate DC for code 30 lies about 0.2 V below the one for full code with the boost.
The gate's DC can move only through R_b into Cc, a time constant of about 1.2 ms (39 cycles).
When the group was switched off at once, the drain's cycle mean fell by 214 to 232 mV within two cycles and its trough reached vss, because M1 drew more than the DAC until the gate had followed.

Fix
---

The boost is released over a few R_b·Cc time constants, so the gate's class-C level follows the DAC current.
The limiter current must stay above the group's gate leakage into xout, which flows from gb through the 48 units' overlap.
With gb held at a fixed voltage on the schematic DAC (an operating point with valid high), this leakage grows as gb nears vdd, to 75 pA at tt and from 0.23 nA at pbias to 0.51 nA at ff_1p32v_70c.
Because any current-limited pull-up stops short of vdd by a few mV against that leakage, the finisher bypasses the limiter at the end, and the dac bench's code-0 current is the same as before (262.8 pA at tt, extracted DAC).
The limiter is set by the corner with the most leakage, and the rate by the reservoir, which is 20 pF instead of 10 pF.

The release window of the codestep bench is 296 cycles, so that its settling count can show up to 256 cycles (W/32) and a longer count fails the run.

Figures
-------

Codestep figures are from `signoff sim signoff/gatxo.toml codestep --corner C` at commit 53f1dca, on the extracted core and DAC with the other blocks as schematics and the squarer left out.
Negres figures are from `signoff sim signoff/gatxo.toml negres --corner C` at commit 5f5e5b0, which adds the negres bench's nodeset, and powerup figures from `signoff sim signoff/gatxo.toml powerup --corner C` at 53f1dca (tt) and ea036a0, whose circuit is the same.

================================================ ======= ============= =============
figure                                           tt      ss_1p08v_0c   ff_1p32v_70c
================================================ ======= ============= =============
drain dip at the release, cycle mean (mV)        88.8    98.2          61.7
settling after the release (cycles)              133     199           180
drain trough after the release (V)               0.017   0.018         0.022
dip at the step from 30 to 29 (mV)               19.4    24.3          12.5
settling after the step (cycles)                 24      29            15
full code with the boost, negres (kOhm)          470.0   447.6         454.0
bench processor time (s)                         322     342           287
================================================ ======= ============= =============

With the boost switched off at once the dip was 216.4, 231.6 and 213.9 mV (codestep at bbe4dce), and full code with the boost gave 461.7 kOhm at tt (negres at 1c930a1).
The larger reservoir holds gb more firmly against the drain's coupling, which adds about 8 kOhm.
The powerup bench starts with the boost on at every corner (672.5, 712.1 and 638.6 nA in M1) and settles in 4.547, 6.104 and 3.418 ms at tt, ss_1p08v_0c and ff_1p32v_70c.
The bench processor time includes the corner's model, kick and trip runs, and the transient itself takes about two minutes.
The system bench, whose run 1 prints the clk_out period change at the release and the first step, has not been run with the slow release.

Attempts
--------

A limiter of about 0.25 nA (0.5/20 um) without a finisher, on the 10 pF reservoir, gave a dip of 38.2 mV and 109 cycles at tt, but at ss_1p08v_0c the drain left the band at cycle 258 of 296 and the run failed.
On the schematic DAC at ff_1p32v_70c, gb rose by only 16 mV in 16 ms after the release with that limiter, because the gate leakage into xout took most of its current, and the boost stayed on.
The same limiter left gb 4.8 mV below vdd at tt once at rest, and code 0 then drew 281.4 pA instead of 262.8 pA (extracted DAC).
These runs were made on the working tree before 53f1dca and were not committed.

The DAC's bounding box grew from 263 to 349 um in width with the second half of the reservoir (area 49077 to 65094 um2, `signoff run signoff/gatxo_dac.toml --only drc,lvs,pex`).
A reservoir half of smaller units placed over the unit array, where metal5 and above are free, failed LVS with the units' source and drain nets split, and was dropped.
