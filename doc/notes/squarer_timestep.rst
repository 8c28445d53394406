Timestep failure in the squarer bench
=====================================

The squarer bench stopped with "Timestep too small" at node vdd at 0.51 ms at ss_1p08v_70c, in its 100 mV run, at the twelfth falling edge of clk_out.
The failure came as the first inverter's output left ground after the comparator had flipped.

Cause
-----

The bench ran with trapezoidal integration and a maximum step of a 400th of the period (76 ns).
The second and third inverters and the output driver are not starved, so their nodes settle in picoseconds, far below the step.
Trapezoidal integration does not damp such nodes, and their voltages alternated from one step to the next for the whole run: stage3 by up to 1 V just after an edge and by about 1.7 mV at rest, and stage2 about 0.2 mV beyond the supply.
Newton then failed at the next edge at every step size.
The same ringing was present at tt, where it put the supply current 3 % high, and with 512 points a cycle, which passed at ss_1p08v_70c but still rang by up to 300 mV after some edges.
A trapezoidal run with trtol=7 stalled earlier, at 0.26 ms.
The circuit is not at fault. With gear integration no node alternated, and the duty cycle agrees with the trapezoidal figures to 0.02 %.

Fix
---

The bench runs its duty and current runs with gear integration at reltol=1e-4 and keeps the step of a 400th of the period.
There is no resonator in this bench, so gear's damping affects no measured figure.
At tt, 300 mV amplitude, the current in a single run (schematic) is as follows.

=========================================== ============
setting                                      current (nA)
=========================================== ============
trapezoidal, period/400 (before)             13.59
gear, period/400                             12.97
gear, reltol=1e-4, period/400 (bench)        13.08
trapezoidal, reltol=1e-4, period/4000        13.20
gear, reltol=1e-4, period/4000               13.10
=========================================== ============

The bench itself gives the following with the fix (``signoff sim``, schematic).

================ ============= ============= ============= ============ =================
corner           duty 100 mV   duty 300 mV   duty 420 mV   current (nA) hysteresis (mV)
================ ============= ============= ============= ============ =================
tt               49.88 %       50.25 %       50.35 %       13.08        12.74
ss_1p08v_70c     50.55 %       50.87 %       50.96 %       10.77        13.69
ss_1p08v_0c      50.86 %       51.12 %       51.23 %       10.10        12.61
ff_1p32v_70c     48.04 %       48.76 %       48.89 %       30.71        5.37
================ ============= ============= ============= ============ =================

Before the fix tt gave 49.88, 50.26 and 50.36 % and 13.59 nA. The current at ff_1p32v_70c stays above the typical budget, as before.
The run at ss_1p08v_70c takes 34 s of CPU time.
