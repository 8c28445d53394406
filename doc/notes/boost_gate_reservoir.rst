Boost gate reservoir and the start-up margin
=============================================

With the boost group of 48 units, full code with the boost gave 441.7, 367.2 and 428.7 kOhm at tt, ss_1p08v_0c and ff_1p32v_70c (negres bench, extracted core and DAC, commit f3aaee7), against the plan's 430 kOhm.

Cause
-----

At ss_1p08v_0c M1 carries 856 nA with a transconductance of 8.3 uS, which would give well over 600 kOhm, so most of the shortfall is loss.
An ac probe of the negres deck (schematic, 64 boost units) showed the boost group's gate gb moving by 3.9% of the drain's swing, the gate of the top group g4 by 1.9% and pbias by 0.8%.
The drain couples into these gates through the units' gate-drain overlap.
The thick-oxide on switch between gb and pbias has only about 0.58 V of gate drive at ss_1p08v_0c and 1.08 V, so at 32 kHz gb is held by little more than the units' own gate capacitance.
The moving gate turns the group's transconductance into a conductance on the drain, about 0.7 uS for 64 units, which costs about 90 kOhm.
Because both the coupling and the transconductance grow with the number of units, more units alone gain little.

Fix
---

A 10 pF cap_cmim (XCgb, a 2 by 2 array beside the pbias reservoir) holds gb to vdd.
With it gb moves by 0.9% of the drain's swing, as pbias does, and full code with the boost rises to 461.7, 438.6 and 446.3 kOhm at tt, ss_1p08v_0c and ff_1p32v_70c.
The boost group stays at 48 units.

Attempts at the crossings
-------------------------

The plan asks for 430 kOhm at the crossings too, and the crossings with wcs load capacitors or slow transistors at 70 C remain short of it.
Three attempts were made, all with the negres bench (``signoff sim records/crossings.toml negres --corner C``).

.. list-table::
   :header-rows: 1

   * - attempt (run)
     - tt
     - ss_1p08v_0c
     - ff_1p32v_70c
     - ss_1p08v_70c
     - ff_wcs_1p32v_70c
   * - 64 units, no gate reservoir (extracted, working copy of fa97494)
     - 465.9
     - no rest
     - 454.6
     -
     -
   * - 64 units with the gate reservoir (schematic)
     - 505.6
     - 476.0
     - 495.1
     - 416.9
     - 413.7
   * - 48 units with the gate reservoir (extracted, 327bd5a)
     - 461.7
     - 438.6
     - 446.3
     - 377.5
     - 367.5
   * - 96 units with the gate reservoir (extracted, 6bc4244)
     - 531.8
     - 497.4
     - 519.3
     - 494.6
     - 447.8

At ff_1p08v_70c the 48-unit group gives 439.8 kOhm, and at ss_bcs_1p08v_0c the negres deck found no rest point with the boost in that run.
80 units with the reservoir gave 440.7 and 441.6 kOhm at ss_1p08v_70c and ff_wcs_1p32v_70c on the schematic and 430.2 and 426.8 kOhm extracted.

Only the 96-unit group meets 430 kOhm at every crossing, and it was not kept.
The drain's swing grows with M1's fundamental transconductance, which with the boost exceeds the load's admittance (omega times C2, about 2.7 uS), so the drain's amplitude rises above the gate's.
With 48 units the drain's trough already reaches vss at the trip (design note on the drain dip at the boost release), and with about 1.08 uA in M1 at tt the describing-function model finds no gate DC that carries the boost current above 200 to 250 mV of gate amplitude, so it gives no time to valid at any corner.
The dip of the drain at the boost release, already past its row with 48 units, also grows with the boost current.
The 430 kOhm at the two crossings therefore stays on the pending list with these figures.
The specification's 250 kOhm is met everywhere with a wide margin.

A point found by the negres deck with the drain and gate near vss passed its old test, which compared only the gate with lsout.
The deck now also requires the drain within 0.1 V of 0.53 V and the drain filter within 5 mV of the drain before it takes a figure, and solves again with other pivot thresholds otherwise.
Its figure without the boost is no longer printed, because ngspice reached that state at ss_1p08v_70c only by its transient fallback, which the deck cannot see, and printed -11 kOhm from it; the model bench prints the transistor figure without the boost from runs that reject that fallback.
