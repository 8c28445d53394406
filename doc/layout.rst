Drawn cells
===========

The core and dac blocks are leaf cells drawn by klayout.db scripts (layout/gatxo_core.py, layout/gatxo_dac.py) from the kit's SG13_dev PCells, placed by hand with straight straps. ``make gds`` writes build/gds/gatxo_dac.gds and build/gds/gatxo_core.gds, each script with a temporary folder of its own as TMPDIR, because the PCell library writes temporary files of fixed names there and two drawings at once (planted faults are built in parallel) broke one another. ``make layout`` then extracts both cells with ``signoff extract`` and writes the netlists that the benches simulate to build/pex (layout/prune.py). ``make snapshots`` renders the pictures below. The GDS is never committed.

Each cell has its own configuration of kind analog (signoff/gatxo_dac.toml, signoff/gatxo_core.toml) that includes a limits file of the cell's name and judges DRC, LVS, extraction and one row on that block alone. The main configuration takes both cells by their layout keys, so every bench of signoff/gatxo.toml simulates the extracted core and DAC, with the other blocks from their schematics.

The extraction gives each rhigh body's capacitance to a node that nothing else touches. Such a node has no dc path, and the core bench's operating point then fell back to ngspice's transient solution at tt and gave a negative resistance of −28 kOhm. Every simulation therefore runs with rshunt of 1e15 Ohm, which gives those nodes a dc path and loads the nA nodes of the circuit by under a femtoampere. A bench finds a device of a drawn cell (M1, for its drain current) by its terminals and model, because the extraction renames the devices and may swap drain and source.

layout/prune.py leaves out the dummy transistors (all four terminals on one net) and writes units in parallel (the same four nets, model and sizes) as one instance with m set to their count, as LVS merges them: the DAC's 48 boost units, its binary groups and its iref diodes, and the core's two boost-limit sinks. The circuit is the same; the negres bench gave the same full-code figures to five digits before and after (441.71, 367.2 and 428.66 kOhm at tt, ss_1p08v_0c and ff_1p32v_70c). The kit scales a device's threshold mismatch by 1/sqrt(m w l), so a merged group keeps the spread of its sum, and only the spread among the units of one group, which switch together, is no longer drawn; the DAC's own configuration simulates Magic's full extraction with every unit. The first 0.6 ms of the settle bench's 250 mV run at tt took 26% less time with the merged units (35 against 47 s).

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

M1 is drawn in one finger (the constant M1_FINGERS). Two fingers of 0.5 µm gave 11% less negative resistance at ss_1p08v_0c than one 1 µm device (240.8 against 270.9 kOhm, extracted).

The drain servo takes two device rows, one on each side of the Metal3 channel. The lower row follows M1 with the input pair, the nmos mirrors and the slew boost (XIP, XIN, XNC, XNO, XXN, XBD, XBK, XBS, XBL1, XBL2). The upper row holds the tail XT, the follower XF1 and its sink XS1, then the seven thick-oxide pmos in one NWell with an ntap1 tie to vdd beside each device. Every nmos has a ptap1 tie beside it. The lower row drops to its tracks in Metal2, and the upper row rises to them in Metal4 so that the two rows' drops never run side by side. The upper row starts 7 µm from the cell's left edge, clear of the rb line's drops and of the coupling capacitor's Metal4 taps. C_s (XCs, 57.7 µm by 57.7 µm in the schematic) is drawn as four cap_cmim units of 28.85 µm in one row under the lower row, which LVS merges to the same area. Its top plate is copy and its bottom plate lsout, and both reach their tracks in Metal4 like XCf's plates. XCf's top plate tap sits 0.5 µm right of its column's middle, so that its Metal4 line (filt) keeps 0.71 µm from the upper row's vdd riser beside it, where Mn.e asks for 0.24 µm beside a line wider than 0.39 µm. XCf is placed to the right of C_s. The cell measures 192.6 µm by 334.2 µm (64,362 µm²), against 57,534 µm² with the former level shift. The second row, the seven added tracks and C_s each make it taller, while the width is still set by the rhigh lines.

Results
-------

Runs: ``signoff run -j 2 signoff/gatxo_dac.toml`` on the extracted DAC, and ``signoff run signoff/gatxo_core.toml`` on the extracted core as drawn now. The lock check was not made in the DAC's run.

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
     - 73 devices and 6 ports match
     - 64,362
     - 3,232
     - core_negative_resistance: 466.6, 440.3 and 454.8 kOhm at tt, ss_1p08v_0c and ff_1p32v_70c, met

The DRC column is the kit's KLayout deck as the sign-off command runs it (no density or antenna rules). Its Mn.e and Mn.f checks use KLayout's separation check in the default shielded form, which does not report two wide lines of one metal facing each other: two 0.6 µm Metal4 lines 0.21 µm apart over 8 µm pass it. Both cells as drawn now were therefore also measured once for Mn.e and Mn.f on Metal1 to Metal5 with the same check unshielded (a KLayout script run by hand, not part of CI), and no pair was found.

The core's wiring figure holds 2,736 fF that Magic extracts from the rhigh bodies to nodes that nothing else touches. They take no part in a simulation, and the kit model carries the lines' own capacitance. The remaining 496 fF are listed below for the largest nets. A net's total takes every extracted capacitor that touches it, so a capacitor between two signal nets is counted on both.

.. list-table::
   :header-rows: 1

   * - net
     - total (fF)
     - to vss (fF)
   * - xin
     - 188
     - 132
   * - gate
     - 86
     - 34
   * - lsout
     - 76
     - 44
   * - filt
     - 57
     - 32
   * - vdd
     - 52
     - 15
   * - copy
     - 32
     - 14

The xin figure is mostly the Metal5 bottom plate of the coupling capacitor, and 43 fF of it lies between xin and gate. The lsout figure includes the Metal5 bottom plate of C_s. Every other servo net (pa, pb, nc, xlow, boost, tail, boost_limit) carries 5 to 30 fF, and nbias 28 fF.

In the DAC the group gates carry 27 fF (g0) to 123 fF (g4), against estimates of 5 fF to 80 fF.

The core's row runs the negres bench on the extracted core with the other blocks of the bench from their schematics. The same run settles the drain dc at 0.532, 0.530 and 0.531 V at tt, ss_1p08v_0c and ff_1p32v_70c (vdrain in the bench's log). Mismatch was not simulated.
