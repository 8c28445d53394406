Crossings of the ranges
=======================

Each block's shortest bench was run once outside CI at four crossings of the ranges, by ``make crossings`` (configuration records/crossings.toml), on commit 3f53702 with the core and the DAC extracted and the other blocks as schematics.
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
     - 422.0
     - 361.7
     - 426.6
     - 356.6
   * - dac, smallest step (nA)
     - >= 0.01
     - 7.77
     - 9.14
     - 9.01
     - 7.80
   * - trip, gate amplitude (mV)
     - 300 to 330
     - 319.2
     - 321.3
     - 317.7
     - 320.4
   * - squarer, duty at 300 mV (%)
     - 45 to 55
     - 49.3
     - no figure
     - 51.1
     - 48.8
   * - squarer, current at 300 mV (nA)
     - <= 15 at tt
     - 20.4
     - no figure
     - 10.3
     - 35.0
   * - hold, seven cases
     - all 1
     - all 1
     - all 1
     - all 1
     - all 1
   * - powerup, core start-up (ms)
     - <= 10
     - 2.69
     - 4.88
     - 3.45
     - 6.59
   * - biasloop, worst margin (deg)
     - >= 45
     - 52.3
     - no figure
     - 53.7
     - 47.4

Every trip row (window, hysteresis over ripple, first rise, no toggle) was met at the four crossings.
Two runs failed and are not mended yet.
The squarer bench's time step stalled at 0.51 ms at ss_1p08v_70c (timestep too small, node vdd), so it gave no figure there.
The bias-loop bench found no rest point at code 19 at ss_1p08v_70c (transient operating point failed), so it gave no margin there.
The squarer's current rises above the 15 nA of the typical budget at the fast crossings, as it does at ff_1p32v_70c; its row holds at tt alone.
The plan's 430 kOhm at full code with the boost is missed at both slow-transistor crossings and at ff_wcs_1p32v_70c, as at ss_1p08v_0c.
None of these cases is a row of the project's configuration yet.
