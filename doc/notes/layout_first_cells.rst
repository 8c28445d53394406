First drawn cells
=================

These failures were met while drawing gatxo_dac and gatxo_core with the kit's PCells, and checked with ``signoff run signoff/CELL.toml --only drc,lvs,pex``.

Metal1 notch at the pins of the small transistors
-------------------------------------------------

KLayout reported 32 M1.b violations (0.175 µm against 0.18 µm) in the DAC's side row. The Metal1 strap from a source or drain stripe to its via was 0.3 µm tall, while the via's pad was 0.4 µm, so the pad stood out of the strap and left a notch beside the stripe. The strap is now 0.4 µm tall and flush with the pad.

Gate contact of the array units without Metal1
----------------------------------------------

Every unit failed Cnt.h, M1.c and M1.c1 (63 of each), because the gate strap started below the contact on the poly extension instead of covering it. The strap now starts 0.05 µm above the contact.

Gate pad of the 0.15 µm followers
---------------------------------

XF1 and XS2g gave two Gat.b violations. The gate pad was placed from the top of the first active shape, which for a 0.15 µm device is a contact head taller than the channel, so the pad began 0.045 µm above the end of the gate poly. Pads are now placed from the gate poly's own end.

Estimated wire loads in the schematics
--------------------------------------

LVS refuses a schematic with ideal elements, and dac.spice and core.spice held their estimated wire loads (Cw_g0 to Cw_g4, Cw_pbias, Cw_xout, Cw_gate, Cw_ls, Cw_ls1, Cw_filt). They were removed, because the extracted netlist carries the drawn wiring. Until gatxo.toml takes the drawn cells, its schematic runs have no wire load inside these two blocks.

Open top plate of the coupling capacitor
----------------------------------------

With the first core, DRC passed but LVS found one cap_cmim top plate on a net of its own. The Metal5 island under the TopVia1 of the xin tap was drawn on the wrong side of the via for a tap that points down, so the via had no Metal5 under it and xin never reached the top plates. The island now spans the via in both directions.

Core transistor in fingers
--------------------------

M1 (1 µm by 4 µm) drawn in two fingers of 0.5 µm extracts as two 0.5 µm devices. At ss_1p08v_0c these have less transconductance than one 1 µm device, and the negres bench on the extracted core gives 240.8 kOhm against 250. With everything else unchanged, one finger gives 270.9 kOhm there. The drawing keeps two fingers and the row is open.
