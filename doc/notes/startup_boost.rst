Start-up boost and the narrow core transistor
=============================================

M1 is 0.5 um wide and 4 um long. A narrower device needs more gate overdrive for the same current, so the class-C gate DC reaches 0 V only at a larger amplitude, well above the 315 mV trip at every corner. It has less transconductance at a given current, and the start-up margin therefore comes from current. A boost group of 48 DAC units (the 10 nA unit of the DAC, each its own instance) feeds the drain from power-up until valid rises. The group has its own thick-oxide gate switch pair like the binary groups, driven from the DAC's valid input, and is on while valid is low. In gatxo_chip the input is the hold block's clk_valid, the latched valid on the unswitched supply, so the boost is on through reset and off once the first trip is confirmed or the first-trip timeout has run out.

A 10 pF cap_cmim from pbias to vdd is placed in the DAC block (see below).

Figures
-------

All figures are from the schematic. The negres and dac figures come from the negres and dac benches, the others from the model bench, at the corner named.

=========================================== ======= ============= =============
figure                                      tt      ss_1p08v_0c   ff_1p32v_70c
=========================================== ======= ============= =============
boost group current, dac bench (nA)         410     434           385
full code with the boost, negres (kOhm)     452.5   -39.9         440.5
full code without the boost, negres (kOhm)  284.0   -9.5          273.0
gate DC zero amplitude, model (mV)          397.7   464.0         343.8
settled current, model (nA)                 136.1   137.2         166.1
clock valid, model (s)                      0.563   2.155         0.564
=========================================== ======= ============= =============

The boost group's current is the mean of the 20 mismatch samples of the dac bench, and every DAC step stays positive with the group's gate switches in place (smallest step 7.52 nA at tt, 7.84 nA at ss_1p08v_0c and 7.07 nA at ff_1p32v_70c).

Once valid is high the group's gates sit at vdd, and its 48 units then leak 0.2 nA at tt and 5.8 nA at ff_1p32v_70c. These are the dac bench's code-0 currents (mean of 20 samples) against those of the DAC without the group. The supply current after calibration therefore rises by about 0.2 nA at tt. The system bench has not been run with the group.

The gate DC zero amplitude is read off the kit's static sweep of M1 with the drain at 0.53 V, at the current that M1 carries at the settled code. The ss_1p08v_0c column of the model bench is not valid for start-up (see below).

Other benches were run once with the new M1, the boost group and the reservoir, on the schematic. The powerup bench (boost on from the supply ramp) settles in 4.242 ms at tt with 663.8 nA in M1. The trip bench at tt trips at 319.14 mV with a hysteresis of 2.44 times the hold ripple. The duty bench gives 48.2% at tt. The powerup bench at ss_1p08v_0c settles in 6.805 ms, with only 247.2 nA in M1 because the drain sits near the supply. The biasloop bench gives 48.9 deg at ff_1p32v_70c, lowest at code 16, against 53.1 deg with the 1 um M1. The settle bench at ff_1p32v_70c settles on code 19 and meets its three rows: 1001.9 uV of growth from 250 mV, 1669.8 uV of decay from 400 mV, where lsout and the gate DC rest at 0.120 V, and a fundamental-to-DC ratio of 1.516 at 300 mV. The other corners of these benches, and the jitter, hold and system benches, were not run.

Known problems
--------------

**Drain level at ss_1p08v_0c.** The follower level shift of the present core adds M1's gate-source voltage to its own, and the narrow M1 needs more of it. With the boost the drain rests at 0.993 V at tt, and at ss_1p08v_0c it reaches 1.07 V on the 1.08 V supply, where the DAC units leave saturation. The negres bench then gives -39.9 kOhm with the boost and -9.5 kOhm without it (drain 1.049 V), so the row misses at ss_1p08v_0c. With the boost M1 then carries only 247 nA, against 714 nA that the DAC gives into 0.55 V, and the model bench gives 2.155 s to valid there, past the 1 s limit and past the first-trip timeout. The drain servo of the plan holds the drain near 0.53 V and removes this. Until it is in place, the row at ss_1p08v_0c and the boost's size there are unverified. The boost's size (48 units) rests on the tt and ff figures above.

**Coupling into pbias.** With the boost group built from 48 real units, negres gave 375 kOhm at ff_1p32v_70c, and 64 units gave only 387 kOhm. The same current from an ideal source gave 456 kOhm. The drain couples through the units' gate-drain overlap into pbias, and pbias then moves every unit's current in phase with the drain, which loads the drain like a conductance. The loss grows with the number of units, so more units did not help. A 10 pF cap_cmim from pbias to vdd (9 pF at ff_1p32v_70c) brings the boost figure to 440.5 kOhm and raises full code without the boost from 255.6 to 273.0 kOhm. Note that the reservoir also slows pbias, which spreads the disturbance of a search step. The step's effect on clk_out has not been measured with it.

**Operating points with the detector enabled.** With the narrow M1, gmin and source stepping fail on a singular matrix along the rhigh lines when the detector is enabled, and ngspice falls back to its pseudo-transient operating point. That point is not at rest (at tt the gate sat at 0.087 V with the drain at 0.70 V, against 0.305 V and 0.858 V at rest). The negres bench and the model's negative-resistance deck now set pivrel=1e-5 and pivtol=1e-17, check that the gate and lsout agree within 5 mV, as they must because R_b carries no DC, and solve again with pivrel=1e-3 and pivtol=1e-15 if not. Each threshold pair alone failed at one of tt and ff_1p32v_70c. A point that is still not at rest fails the run. The model bench also fails when the drain in that deck differs by more than 20 mV from the operating deck's.

**Loss with the detector enabled.** The model's held-gate loss deck still runs with the detector off, because enabling it there put M1 off at several drops at tt and ss_1p08v_0c. The detector's share of the loss is taken instead from two full-code runs of the whole circuit, with the detector on and off, and added. It is within 0.06 kOhm of zero at tt and ff_1p32v_70c. The model's full-code figure less its loss still lies above the transistor figure (316.4 against 284.0 kOhm at tt and 307.0 against 273.0 kOhm at ff_1p32v_70c, and with the boost 547.1 against 452.5 kOhm and 538.3 against 440.5 kOhm). The cause is not known. The model bench therefore also prints the time to valid from a copy of the model that takes the full-code difference as loss at every drain level (0.604 s at tt and 0.608 s at ff_1p32v_70c), which bounds the time from above.

W and MIN_CODE
--------------

W stays 8192 cycles. The search ends at the same code with W of 4096, 8192 and 16384 cycles (16 at tt, 20 at ff_1p32v_70c), and calibration takes 4.31 s at tt and 3.31 s at ff_1p32v_70c. The lowest code that keeps 250 mV is 14 at tt, 15 at ss_1p08v_0c and 15 at ff_1p32v_70c. MIN_CODE stays 16, as in the search logic, until ss_1p08v_0c has been run with the drain servo, and may then fall to 15. At tt the search ends at code 16, which is also MIN_CODE, and the equilibrium there (292 mV) lies below the trip, so det falls there in any case.
