Drain servo in the core layout
==============================

These failures were met while the drain servo replaced the level shift in gatxo_core, and checked with ``signoff run signoff/gatxo_core.toml --only drc,lvs``.

Metal2 drops of two rows crossing
---------------------------------

The servo does not fit in one device row, so its follower, tail and pmos were placed in a second row above the channel. With Metal2 drops in both rows, a drop from the upper row to a low track ran beside a drop from the lower row to a high track. KLayout gave 8 M2.b violations and LVS found nbias shorted to vdd. The upper row now reaches its tracks in Metal4, like the resistor lines and the capacitors.

Upper row riser on the coupling capacitor's tap
-----------------------------------------------

An ntap1 riser of the upper row landed on the Metal4 riser that brings xin down from the coupling capacitor, and LVS found xin shorted to vdd with DRC clean. The upper row now starts at 7 µm, which keeps its risers at least 0.5 µm from both capacitor taps.

Metal3 notch between close via pads
-----------------------------------

Where an upper row riser and a lower row drop of the same net met their track 0.15 µm apart, the two 0.4 µm pads on the 0.3 µm track left a notch (4 M3.b violations on the vss track). Pads closer than 0.7 µm on a track are now joined by a 0.4 µm strip.
