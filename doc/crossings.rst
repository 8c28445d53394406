Crossings of the ranges
=======================

Each block's shortest bench was run once outside CI at four crossings of the ranges, by ``make crossings`` (configuration records/crossings.toml), on commit ca2e364 with the core and the DAC extracted and the other blocks as schematics.
The crossings are ff transistors at 70 C and 1.08 V (ff_1p08v_70c), ss transistors at 70 C and 1.08 V (ss_1p08v_70c), and passives at the corner opposite the transistors: ss transistors with best-case resistors and capacitors at 0 C and 1.08 V (ss_bcs_1p08v_0c), and ff transistors with worst-case ones at 70 C and 1.32 V (ff_wcs_1p32v_70c).
The DAC bench ran without its mismatch samples (``--samples 0``).

.. list-table::
   :header-rows: 1

   * - bench and figure
     - limit
     - ff_1p08v_70c
     - ss_1p08v_70c
     - ss_bcs_1p08v_0c
     - ff_wcs_1p32v_70c
   * - negres, full code with the boost (kOhm)
     - >= 250 (plan 430)
     - 439.8
     - 377.5
     - no rest
     - 367.5
   * - dac, smallest step (nA)
     - >= 0.01
     - 7.77
     - 9.14
     - 9.01
     - 7.80
   * - trip, gate amplitude (mV)
     - 300 to 330
     - 319.3
     - 322.6
     - 318.1
     - 321.8
   * - squarer, duty at 300 mV (%)
     - 45 to 55
     - 49.3
     - 50.9
     - 51.1
     - 48.8
   * - squarer, current at 300 mV (nA)
     - <= 15 at tt
     - 19.4
     - 10.8
     - 10.1
     - 30.7
   * - hold, seven cases
     - all 1
     - all 1
     - all 1
     - all 1
     - all 1
   * - powerup, core start-up (ms)
     - <= 10
     - 3.42
     - 4.55
     - 2.72
     - 6.59
   * - biasloop, worst margin (deg)
     - >= 45
     - 52.3
     - 50.4
     - 53.7
     - 47.4

Every bench but negres at ss_bcs_1p08v_0c ran to its end at the four crossings, and every trip row (window, hysteresis over ripple, first rise, no toggle) and every hold case was met.
The bias-loop bench covers every code from 16 to 31 and full code with the boost, whose margin lies at 85 to 98 deg; the worst margin is at code 16 everywhere.
The squarer bench exits with a failure at ff_1p08v_70c and ff_wcs_1p32v_70c only because its current rises above the 15 nA of the typical budget there, as it does at ff_1p32v_70c; that row holds at tt alone, and the duty rows and the hysteresis were met at all four crossings.
The plan's 430 kOhm at full code with the boost is met at ff_1p08v_70c and missed at ss_1p08v_70c and ff_wcs_1p32v_70c, and at ss_bcs_1p08v_0c the negres deck found no rest point with the boost (both pivot settings ended with the drain near vss), so it gave no figure there; these stand on the pending list (design note on the boost gate reservoir).

The first run of the crossings (commit 3f53702) gave no squarer figure at ss_1p08v_70c, where trapezoidal integration stalled the bench's time step, and no bias-loop margin there, where the closed-loop rest transient stalled at code 19.
The squarer bench now integrates with gear (design note on the squarer bench's timestep failure), and the bias-loop bench's later rest attempts and the merged DAC units let every code reach rest (design note on the operating point of the bias-loop bench).
Both cases are kept as rows at ss_1p08v_70c in the configuration signoff/gatxo_crossing.toml, which CI runs.
The same configuration holds the plan's 430 kOhm at full code with the boost as rows at the three corners and at the four crossings, so the negres bench runs at every crossing in CI; the crossings row stands on the pending list.

Trip under mismatch
-------------------

``make trip-mismatch`` (configuration records/trip_mismatch.toml) ran the trip bench at tt over 20 fixed-seed mismatch samples, on commit f3aaee7, with the detector, comparator and ladder as schematics.
The trip lay at 316.1 to 324.2 mV of gate amplitude (sigma 2.6 mV) against the window of 300 to 330 mV, the hysteresis at 2.28 to 2.72 times the hold ripple, and det neither fell after its first rise on the rising ramp nor rose again on the falling one in any sample.
The first rise on the slow ramp lay within 0.38 mV of the trip.
The DAC's smallest step over 20 mismatch samples is a row of the sign-off run at every corner.
