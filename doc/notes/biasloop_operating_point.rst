Operating point of the bias-loop bench
======================================

The bias-loop bench breaks the loop at the gate of M1 with a 1e12 H inductor and a 1 F capacitor and runs an AC analysis at every code from MIN_CODE to 31.
At ss_1p08v_0c it stopped at code 19 with a loop gain of 0.086 at 1 Hz, so no margin was measured there.

Cause
-----

From its zero start ngspice found no DC solution at code 19 (detector off).
Newton, dynamic and true gmin stepping and source stepping all failed, and ngspice then fell back to its transient operating point, the end of a short transient from the power-up state.
The bias nodes have time constants of milliseconds, so the AC run was linearised about a state that is not at rest.

.. list-table:: operating point at ss_1p08v_0c, detector off (biasloop deck, schematic)
   :header-rows: 1

   * - node
     - code 18, converged
     - code 19, transient fallback
     - code 19, seeded from code 20
   * - xin (V)
     - 0.600
     - 0.015
     - 0.600
   * - gate (V)
     - 0.295
     - 0.015
     - 0.297
   * - M1 gate behind the break (V)
     - 0.295
     - 0.002
     - 0.297
   * - lsout (V)
     - 0.295
     - 0.003
     - 0.297
   * - filt (V)
     - 0.956
     - 0.003
     - 0.960
   * - drain (V)
     - 0.956
     - 0.099
     - 0.960
   * - M1 current (nA)
     - 160.7
     - 0.0065
     - 169.6

In the fallback state xin sits at 15 mV against a vref of 0.6 V, although the xin line carries no DC current, and 13 mV lie across the break inductor.
M1 is off, which is why the loop had no gain.
Code 20 failed the same way when it was run on its own.
With the detector on, every code at all three corners converged from the zero start, so the failure lies in the solver's start and not in the circuit.

Fix
---

The bench runs the codes in the search's order, from 31 down to MIN_CODE, and seeds each operating point with a .nodeset of every node voltage of the code above.
This is the state from which the circuit reaches each code in operation, and one code step moves the drain by 2.6 to 5.5 mV at the three corners.
The circuit is unchanged.
Every run fails if ngspice reports a transient operating point, or if more than 1 mV lies across the break inductor.
Where both methods converged, the seeded runs give the same margins to 0.01 deg (codes 16 to 18 at ss_1p08v_0c).

With the thick-oxide detector
-----------------------------

The detector's switches and presets became thick-oxide pmos devices with their wells on their sources, and the bias-loop bench runs with the detector enabled.
ngspice then found no DC operating point at full code at tt from a zero start, and with the seed from the code above it failed again at code 27 at tt and code 22 at ss_1p08v_0c.
At one of these codes the op command converged while the ac analysis, which solves its own operating point, fell back to a transient one, so the ac now runs in a deck of its own seeded with the op's solution.
A 1e13 ohm shunt on every node let Newton reach code 27 at tt but not full code.
Each code is now seeded with the rest state of the closed loop at that code, found with a 50 ms transient fallback, before the broken loop's operating point is solved without it.
That passes every code at ff_1p32v_70c (worst 53.1 deg at code 16), but the closed loop's own transient stalled at code 29 at tt and ss_1p08v_0c, so the row stands open there.

With the DAC's parallel units merged in the extraction, the closed loop's 50 ms transient stalled its step at the supply node at code 21 at tt and ss_1p08v_0c in CI (reltol 1e-3, both seeds).
At reltol 1e-4 that code reached rest in 2 s, but code 31 at tt then stalled; with both tolerances tried in turn, code 17 at tt stalled at both from either seed, and reached rest with a first transient step of 1 us instead of 10 us.
The same deck with the DAC's units unmerged stalled at code 17 too, so the merge only moved where the stall falls.
Each code now tries its seeds at reltol 1e-3, then at 1e-4, then at 1e-3 with the 1 us first step, and fails when all of them stall.

At the crossings of the ranges
------------------------------

The first run of the crossings (commit 3f53702, before the merged DAC units and the attempts above) found no rest point at code 19 at ss_1p08v_70c.
Its closed-loop rest transient stalled at node vdd ("Transient op failed, timestep too small") from the seed of code 20 and from a zero start, both at reltol 1e-3, which was then the only setting.
This is the stall described above and not a fault of the circuit.
The same deck with gear integration stalled the same way, and with reltol=1e-4 it reached rest in 21 s of CPU time, as did the 1 us first step in 134 s.
On the current bench and the merged extraction every code from 31 to 16 at ss_1p08v_70c reached rest at the first attempt, the broken loop's operating point converged without a transient fallback and with less than 1 mV across the break inductor, and the worst margin is 50.4 deg.
The bench needed no further change.
