Result latch jumping state under KLU
====================================

In the whole-circuit end-game run at tt the done latch of the result latches went from 0 to 1 within a single time step, 115 cycles into the run, with done_in, por_n and both supplies at rest.
The code latches closed on it and kept only the bits that happened to be low, so the run ended at code 16 with the logic still searching.
The jump came at the same time with a smaller maximum step, and did not come with ngspice's default sparse solver (same deck, schematic).
The whole-circuit bench therefore runs without KLU.
The unit bench of the result latches uses gear integration and was not affected.

At 256 points a cycle the end-game run at ff_1p32v_70c jumped once more after the boost gate reservoir was added (CI run of commit 0565b5f): clk_valid fell, cal_done rose and det_en fell in one step of 9.7 ns that followed steps of about 33 ns, with valid_in at 1.25 V and done_in at 0.
The bench's latch check failed the run, as it must.
A run whose latches jump is now repeated at 512 points a cycle, the step at which the first whole-circuit runs showed no jump, and the check applies to that run too, so a jump there still fails the bench.
