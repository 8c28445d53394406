Drawn cells
===========

The core and dac blocks are leaf cells drawn by klayout.db scripts (layout/gatxo_core.py, layout/gatxo_dac.py) from the kit's SG13_dev PCells, placed by hand with straight straps. ``make layout`` writes build/gds/gatxo_dac.gds and build/gds/gatxo_core.gds, one script after the other, because the PCell library writes temporary files in TMPDIR. ``make snapshots`` renders the pictures below. The GDS is never committed.

Each cell has its own configuration of kind analog (signoff/gatxo_dac.toml, signoff/gatxo_core.toml) that includes a limits file of the cell's name and judges DRC, LVS, extraction and one row on that block alone. The main configuration takes both cells by their layout keys, so every bench of signoff/gatxo.toml simulates the extracted core and DAC, with the other blocks from their schematics.

The extraction gives each rhigh body's capacitance to a node that nothing else touches. Such a node has no dc path, and the core bench's operating point then fell back to ngspice's transient solution at tt and gave a negative resistance of −28 kOhm. Every simulation therefore runs with rshunt of 1e15 Ohm, which gives those nodes a dc path and loads the nA nodes of the circuit by under a femtoampere. A bench finds a device of a drawn cell (M1, for its drain current) by its terminals and model, because the extraction renames the devices and may swap drain and source.

DAC
---

.. image:: gatxo_dac.png
   :width: 50%

The 31 units (sg13_lv_pmos, 5 µm by 4 µm) sit in a 5 by 7 array inside a ring of dummy units, 63 slots in all. The single unit of g0 takes the centre slot, and every other unit has its partner of the same group in the slot opposite the centre, so the centroid of each group is the centre of the array. Pairs are dealt out from the centre outwards to the group that has the largest share of its pairs still to place, which spreads every group over the whole array. The two slots left over inside the array and the whole ring are dummies with gate, source and drain on vdd.

Every row of slots has its vdd and xout straps above the units and a vdd strap and one gate strap for each group below them, all in Metal2, with an ntap1 under the lower vdd strap in every slot. The straps end on Metal4 buses at the right of the array. The inverters, the thick-oxide gate switches, the iref diodes and the bias leg form one row under the array, tied to Metal3 tracks between that row and the array.

The groups are one table in the script (GROUPS, gate net and unit count). A boost group is one more entry and its own switch pair, one inverter from valid and a switch_pair call, with valid added to the ports. The array, the straps, the buses and the tracks follow from the table. With 48 boost units the array becomes 9 by 9 in an 11 by 11 ring, passed DRC and LVS against a schematic with that group added and covers 33,650 µm² (trial copy, not committed).

Core
----

.. image:: gatxo_core.png
   :width: 50%

The coupling capacitors XCc1 and XCc2 are drawn as eight cap_cmim units of 40.8 µm with one Metal5 bottom plate (xin) and TopMetal1 bridges between the top plates (gate). The top plate is on the gate because the bottom plate carries most of the array's capacitance to the substrate, which the 13 pF of the xin pin hardly notices. The drain filter capacitor XCf is four units of 13 µm. Each rhigh line (rb, rx, rf) keeps the schematic's 16 pieces, each piece bent into 16 stripes of 0.5 µm with 15 bends, chained at their heads in Metal1. The schematic carries the stripe length and the bend count (l=79.365u b=15 for rb, l=39.365u b=15 for rx and rf), which give the kit model the effective length of the former straight pieces.

M1 is drawn in one finger (the constant M1_FINGERS). Two fingers of 0.5 µm gave 11% less negative resistance at ss_1p08v_0c than one 1 µm device (240.8 against 270.9 kOhm, extracted). The followers and sinks of the level shift and the pull-down XS2g are placed by the function level_shift at the end of the device row, in the lower right corner above XCf, so that they can be replaced by the drain servo without moving anything else.

Results
-------

Runs: ``signoff run -j 2 signoff/gatxo_dac.toml`` and ``signoff run -j 2 signoff/gatxo_core.toml``, both on the extracted layouts. The lock check was not made in these runs.

.. list-table::
   :header-rows: 1

   * - cell
     - DRC
     - LVS
     - area (µm²)
     - wiring (fF)
     - row
   * - gatxo_dac
     - no violation
     - 68 devices and 11 ports match
     - 20,159
     - 540
     - dac_monotonic: least step 6.74 nA at ff_1p32v_70c over 20 samples at each of three corners (60 values from 6.74 to 8.86 nA), met
   * - gatxo_core
     - no violation
     - 60 devices and 6 ports match
     - 57,534
     - 3,045
     - core_negative_resistance: 327.3, 240.8 and 311.9 kOhm at tt, ss_1p08v_0c and ff_1p32v_70c, missed at ss_1p08v_0c

The core's wiring figure holds 2,737 fF that Magic extracts from the rhigh bodies to nodes that nothing else touches. They take no part in a simulation, and the kit model carries the lines' own capacitance. The remaining 308 fF include 194 fF on gate, mostly the Metal5 bottom plate of the coupling capacitor, against the 10 fF that the schematic estimated. In the DAC the group gates carry 27 fF (g0) to 123 fF (g4), against estimates of 5 fF to 80 fF.

The core's row runs the negres bench on the extracted core with the other blocks of the bench from their schematics. It is missed at ss_1p08v_0c because two 0.5 µm fingers give less transconductance than one 1 µm device. Drawn as one finger, the same run gives 326.7, 270.9 and 310.2 kOhm.
