Logic reset through the hold block
==================================

After done the logic supply is collapsed, and a por_n pulse clears the done latch and opens the header.
When the logic's reset was por_n itself, a pulse shorter than the rise of vdd_logic released the reset before the logic's flops had power, so the logic could start unreset.
The hold block now drives logic_rst_n, low while por_n is low or while vdd_logic is below about half of vdd.

The first sense inverter on vdd_logic (one 0.15 um nmos and a 0.3 um pmos, both at minimum length) switched at 48 to 50 % of vdd, but its nmos leaked 0.31 nA at ff_1p32v_70c with vdd_logic collapsed (DC sweep of the inverter alone, schematic).
The hold bench (``benches/unit_hold.py``, schematic) then read 5.14 nA of block current after done at ff_1p32v_70c, against 4.73 nA without the logic reset.
Two stacked nmos with a 0.15 um pmos cut the inverter's leakage to 0.09 nA and switch at 0.61 V at tt, 0.54 V at ss_1p08v_0c and 0.68 V at ff_1p32v_70c, so the block reads 4.93 nA at ff_1p32v_70c.

The first short-pulse case of the hold bench (schematic, tt) used a 0.3 us pulse with the 100 ns edges of the other cases.
The done latch clears about 60 ns into the falling edge and vdd_logic reaches half of vdd about 70 ns later, so that pulse was not shorter than the supply's rise and the case failed its own precondition.
The case therefore drives por_n low for 30 ns with 10 ns edges, and fails if vdd_logic reaches 40 % of vdd before por_n has risen.
