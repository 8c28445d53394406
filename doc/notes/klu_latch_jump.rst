Result latch jump
=================

In the whole-circuit end-game run at tt the done latch of the result latches went from 0 to 1 within a single time step, 115 cycles into the run, with done_in, por_n and both supplies at rest.
The code latches closed on it and kept only the bits that happened to be low, so the run ended at code 16 with the logic still searching.
The jump came at the same time with a smaller maximum step, and did not come with ngspice's default sparse solver (same deck, schematic).
The whole-circuit bench therefore runs without KLU.
The unit bench of the result latches uses gear integration and was not affected.

At 256 points a cycle the end-game run at ff_1p32v_70c jumped once more after the boost gate reservoir was added (CI run of commit 0565b5f): clk_valid fell, cal_done rose and det_en fell in one step of 9.7 ns that followed steps of about 33 ns, with valid_in at 1.25 V and done_in at 0.
The bench's latch check failed the run, as it must.
A run whose latches jump is repeated at 512 points a cycle, the step at which the first whole-circuit runs showed no jump, and the check applies to that run too, so a jump there still fails the bench.
In the CI run of commit deb5e48 the end game at ff_1p32v_70c jumped in the same way, and its rerun at 512 points brought the bench at that corner to 82 minutes against its time-out of 90.

The latches' inner nodes had no wire loads, unlike the comparator's, so each held only the charge of a few 0.15 um devices.
The end-game deck of that run, cut at 3.6 ms and run at 256 points a cycle, jumped again at 3.3984 ms: in one step of 9.7 ns after steps of about 33 ns, done_n fell from 1.32 V to 6 mV and valid_n rose from 0 to 1.24 V, with done_in at 0, valid_in at 1.25 V, por_n, vdd and clk_out at rest.
At 384 points a cycle the same deck stalled at 2.09 ms.
Every inner node of the done, valid and code latches now carries an estimated wire load of 2 fF, as the comparator's nodes do, and the same cut deck then ran to 3.6 ms at 256 points a cycle with no latch edge against its input.
The loads do not settle the numerics, though: the whole bench at ff_1p32v_70c with them (`signoff sim signoff/gatxo.toml system --corner ff_1p32v_70c` at commit e80aa28) stalled in its end game at 256 points a cycle at 2.880 ms, with the time step down to 1e-19 s, and ran past its time-out of 90 minutes in the rerun at 512.
The end game therefore runs at 512 points a cycle from the start at every corner, beside run 1 on a second thread; run 1 ran clean at 256 at every corner in the CI run of deb5e48 and stays there.
With the core as drawn now, the end game at ss_1p08v_0c stalls at 512 points a cycle 0.24 ms in, with the time step down to 7e-20 s, as M1 starts to conduct near a crest of xin (clean-clone CI run of commit 90c6196).
Its deck, run by hand with ngspice at 384 and at 768 points a cycle, went to its end both times with the same figures: final code 17, det falling 20.6 and 20.7 cycles after the step, 100 clean cycles and 179.39 and 179.37 nA.
An end game that stalls or whose latches jump at 512 is therefore repeated once at 768, the finer step, where the latch check applies too.
