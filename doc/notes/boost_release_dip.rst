Drain dip at the boost release
==============================

The codestep bench preloads the crystal at the detector's trip with full code and the boost, and then raises valid with the code going from 31 to 30 on the same edge, as the logic does.
At every corner the drain's cycle mean then falls by 214 to 232 mV within two cycles, to about 0.30 V, and its trough reaches vss (about -10 mV). The mean stays below 0.4 V for 25 to 37 cycles.
The row on this excursion (at most 125 mV) is missed and stands on the pending list.
The drain is back within 5 mV of its final value after 117 to 168 cycles, well inside W, and the later step from 30 to 29 dips by only 14 to 30 mV.

Cause
-----

The boost group carries about 400 nA, so the class-C gate DC for code 30 lies about 0.2 V below the one for full code with the boost (0.35 V against 0.14 V at tt, 0.41 V against 0.20 V at ss_1p08v_0c and 0.30 V against 0.08 V at ff_1p32v_70c, cycle means of the same runs).
The gate's DC can move only through R_b into Cc, a time constant of about 1.2 ms (39 cycles).
The drain falls at once and carries lsout down through the follower and C_s, and the servo then takes lsout to its floor (0.047 V at tt) within about 50 cycles.
Until the gate has followed, M1 draws more than the DAC, and the drain sinks until M1 leaves saturation at its peaks.
At ss_1p08v_0c the recovery overshoots the final value by 35 mV and rings once, with a period of about 60 cycles, before it settles.

Status
------

Not mended.
Releasing the boost over several R_b·Cc time constants (a slow edge or a few steps on the boost group's gate switches) would keep the gate in step with the DAC, at the cost of the time to valid.
The dip ends some 8000 cycles before the search samples det, so it does not change the search's decision, but it takes the drain outside the room that the drain headroom budget leaves.

Figures are from `signoff sim signoff/gatxo.toml codestep --corner C` at commit bbe4dce, on the extracted core and DAC with the other blocks as schematics and the squarer left out.

Attempt with a current-limited release
--------------------------------------

A limiter of about 0.85 nA (a 0.5 um by 4 um PMOS on pbias in series with the boost group's off switch), a finisher that bypasses it once the boost is down to about 5%, and a 20 pF gate reservoir let the boost fade by e in about 20 cycles.
The codestep bench then gave a dip of 88.8, 98.2 and 61.7 mV and settling in 133, 199 and 180 cycles at tt, ss_1p08v_0c and ff_1p32v_70c, which meets both rows.
In the whole-circuit run 1 of the same circuit (CI run of commit ce3bbff), however, the gate amplitude at tt and ss_1p08v_0c grew by only about 0.06 mV a cycle from 308 mV and did not reach the trip bench's trip before the run's end, so function failed at both corners.
det rose at about 309 mV there, as it does without the change (308.8 and 310.1 mV in the CI run of commit ca2e364, where the amplitude then reached the trip at 3.38 and 3.29 ms).
The cause was not found in the time available, and the change was taken out again.
It is kept apart from the design until system run 1 passes with it.
