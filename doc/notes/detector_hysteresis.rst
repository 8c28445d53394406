Detector leakage and comparator hysteresis
==========================================

The hold node is charged by 1 nA and pulled down by the follower's pulse at each trough of xin, so it rises by a ripple of about 2.5 mV each cycle. The comparator sets det when the hold falls below the replica, which the replica follower holds at the ladder tap plus its own gate-source voltage at 4 nA.

Leakage into hold and replica
-----------------------------

The first detector switched its charge and follower paths with sg13_lv_nmos devices gated by det_en and preset both nodes with sg13_lv_pmos devices. At ff_1p32v_70c, with det_en high, their gates tunnelled into the channel: 73 pA for a 0.5 um by 1 um switch and 124 pA for a 1 um by 1 um one, and an off preset leaked 30 pA (operating point of each device with hold at 0.64 V, schematic). About 0.23 nA therefore reached each node, a fifth of the hold charge. The hold sat higher, so the trip was 6 mV higher at ff_1p32v_70c than at tt and the ripple grew to 3.6 mV.

The switches and presets are now sg13_hv devices. A thick-oxide nmos barely conducts at ss_1p08v_0c with its source near 0.7 V and 1.08 V on its gate. A thick-oxide pmos with its gate at 0 V passes only 0.5 nA at 10 mV there with its well on vdd, and 36 nA with its well on its source. Each switch is therefore an sg13_hv_pmos with its well on its source, gated by a thick-oxide inverter of det_en inside the detector. The follower switches are 2 um wide, which keeps the drop at the follower's 8.5 nA peak near 1 mV at ss_1p08v_0c. The presets are 0.3 um by 1 um and leak 0.7 pA at ff_1p32v_70c.

Slow recovery from the preset
-----------------------------

The thin-oxide follower switch had almost no gate drive while the hold was near the supply, so at ss_1p08v_0c the hold came down from the preset by about 23 mV a cycle, and it was still settling at the end of the 48-cycle runs of the trip measurement. That trip then read 3.6 mV above the first rise of det on a slow ramp. The pmos switch is fully on at the preset level. Ten cycles after the enable the hold now lies about 11 mV above its settled level, against about 150 mV before (ss_1p08v_0c, 330 mV at xin, schematic).

Hysteresis
----------

While det was high the comparator added 0.07 nA to the replica, which lifted it by 0.2 to 0.9 mV, well under the hold ripple. Near the trip the hold's rise within a cycle could then carry it back above the replica. In the trip bench the first circuit did not toggle on a clean sine, because the comparator's first stage, at nA currents, averages the hold over several cycles. Only that slowness kept det steady.

The comparator now adds 1 nA, from two pbias units in series as the hold charge, through a thick-oxide switch driven by its output buffer. The replica steps by 5.6 to 6.9 mV, about 2.5 times the ripple at every corner. The step is set by the ratio of the added current to the replica's 4 nA, not by the unit current itself. The hysteresis is kept no larger because det falls at the trip less the hysteresis, which ends the search lower. det now falls 8.6 to 9.9 mV of gate amplitude below the trip on a ramp falling at 0.075 mV a cycle. The added 1 nA flows only while det is high, and the current with det low is unchanged.

Results
-------

Trip bench, schematic, rising ramp at 0.05 mV a cycle. The trip is the gate amplitude, and the first rise is given against it. Hysteresis and ripple are taken at the replica and the hold. The figures before the change come from the same bench run on the first circuit.

.. list-table::
   :header-rows: 1

   * - corner
     - trip before
     - trip after
     - first rise before
     - first rise after
     - ripple before
     - ripple after
     - hysteresis before
     - hysteresis after
   * - tt
     - 318.9 mV
     - 318.9 mV
     - -0.04 mV
     - -0.03 mV
     - 2.49 mV
     - 2.48 mV
     - 0.36 mV
     - 6.09 mV
   * - ss_1p08v_0c
     - 323.3 mV
     - 319.5 mV
     - -3.59 mV
     - -0.13 mV
     - 2.28 mV
     - 2.27 mV
     - 0.19 mV
     - 5.62 mV
   * - ff_1p32v_70c
     - 324.9 mV
     - 318.4 mV
     - +0.26 mV
     - -0.18 mV
     - 3.55 mV
     - 2.75 mV
     - 0.87 mV
     - 6.92 mV

det did not fall again after its first rise on any of the rising ramps, and did not rise again after it fell on the falling ramps. On a ramp twice as slow (0.025 mV a cycle) the first rise lay 0.35 mV (tt), 0.44 mV (ss_1p08v_0c) and 0.51 mV (ff_1p32v_70c) of xin amplitude below the measured trip, because the 48-cycle runs of the trip measurement still leave the hold a fraction of a millivolt above its settled level.

Detector unit bench at tt and at ff with 1.08 V and 70 C, schematic:

.. list-table::
   :header-rows: 1

   * - figure
     - tt before
     - tt after
     - ff at 1.08 V before
     - ff at 1.08 V after
   * - rising trip (xin)
     - 324.1 mV
     - 323.9 mV
     - 327.2 mV
     - 324.9 mV
   * - falling trip (xin)
     - 321.2 mV
     - 314.0 mV
     - 323.9 mV
     - 314.1 mV
   * - hold ripple
     - 2.45 mV
     - 2.41 mV
     - 2.90 mV
     - 2.65 mV
   * - current with det high
     - 15.2 nA
     - 16.1 nA
     - 19.5 nA
     - 20.3 nA
   * - current with det_en low
     - 0.08 nA
     - 0.06 nA
     - 2.17 nA
     - 2.10 nA

The comparator's input pair is still thin-oxide. Its gate takes about 60 pA from the hold at ff_1p32v_70c (operating point of one input device at 0.39 V of gate-source voltage, schematic), and it has not been changed.
