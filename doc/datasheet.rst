GATXO datasheet
===============

GATXO is a 32.768 kHz Pierce crystal oscillator for the always-on timer domain on IHP SG13G2.
A single sg13_lv_nmos (M1, 0.5 um by 4 um) drives the crystal in class C.
Its drain current comes from a 5-bit PMOS current DAC, and its gate is capacitor-coupled to xin and biased through a 60 Mohm rhigh line from a follower copy of the filtered drain, AC-coupled, whose DC a slow servo sets so that the drain sits near 0.53 V.
As the amplitude grows, the gate's dc level sinks below the device's turn-on, so M1 conducts only near the crystal's peaks and the drain current sets the amplitude.

At every power-up a search lowers the DAC code from 31 until the detected amplitude falls below the trip, then switches off the detector, comparator and ladder, latches the result and switches off its own supply.

Operation
---------

After por_n rises, the logic's reset synchroniser releases the search at code 31 with the detector enabled.
Until clk_valid is latched, a boost group of 48 DAC units (about 410 nA at tt) adds to full code, so that the oscillation starts with 439 to 462 kOhm of negative resistance over the corners. A 10 pF capacitor holds the group's gates to vdd, so that the drain cannot move them through the units' overlap. The hold block releases the group when clk_valid rises, on the unswitched supply, so it stays off until the next por_n.
The detector follows the negative peaks of xin on a held node, and the comparator sets det when the held peak passes the replica of the ladder tap.
While det is high the comparator lifts the replica by about 6 mV, over twice the hold's ripple, so det falls about 9 to 10 mV of gate amplitude below the trip (trip bench, schematic).
The first trip is accepted only when det is high at two samples 256 crystal cycles apart, and clk_valid then rises.
The search steps the code down by one every W = 8192 cycles while det is high, and never below MIN_CODE = 16.
When det is low at a sample, done rises, det_en falls, the result latches close and the logic's header opens.
If det has not tripped within 2^15 cycles of clk_out, clk_valid and cal_done rise and the search ends at MIN_CODE, so the latched current stays within the supply limit.
The count starts when the swing first toggles the squarer, about 0.5 s after power-up, so without a trip clk_valid rises about 1.5 s after power-up.
The timeout is taken only when its terminal count is seen on two consecutive cycles, so a runt clock pulse at a counter carry restarts the wait rather than ending it.

por_n acts on the result latches directly, so a por_n pulse after calibration clears done and valid, closes the header and restarts the search.
The hold block holds the logic's reset (logic_rst_n) low while por_n is low or while the logic's supply is below about half of vdd, so a por_n pulse of any length after calibration leaves the logic reset until its supply is up (hold bench, 30 ns pulse, schematic).
det_en is low while por_n is low, which keeps the detector's hold node preset through reset.

Ports
-----

============== ========= ====================================================================
port           direction description
============== ========= ====================================================================
vdd, vss       supply    1.08 to 1.32 V, 0 to 70 C
xin, xout      analog    crystal pins, with 12 pF load capacitors and pads outside the core
vref           input     0.6 V system reference, through the system's 20 kOhm
iref           input     8 nA sunk by the system from the PMOS diode of the dac block
por_n          input     power-on reset, active low, on the unswitched supply
clk_out        output    squared clock, 100 fF load
clk_valid      output    latched valid
cal_done       output    latched done
code4 to code0 output    latched DAC code, for test
============== ========= ====================================================================

Devices
-------

The blocks use sg13_lv devices, rhigh and cap_cmim.
The nbias mirrors, the squarer's output mirror and the DAC's gate switches are sg13_hv devices, because a thin-oxide nmos of 1 um by 4 um conducts about 2 nA at zero gate voltage at ff and 70 C, and the thin-oxide switches leaked enough into pbias to cut the DAC step to 5.3 nA there.
The detector's switches and presets and the comparator's hysteresis switch are sg13_hv devices as well, because thin-oxide ones tunnelled about 0.2 nA into the 1 nA hold charge at ff and 70 C.

Characteristics
---------------

The measured figures, with their corners, sources and the run that made them, are listed under Results in the README.
After calibration the DAC draws most of the current, about 8.5 nA a code step at tt (dac bench); the squarer draws 13 nA at tt (duty bench), and the detector, comparator and ladder are off.
The design values of the other legs are 8 nA for the iref diode, 2 nA for the nbias leg, and 3.0 nA at tt for the drain follower and servo together (powerup bench, schematic).
The whole circuit's supply current after calibration is printed by the system bench with the logic header's share (README Results).
A search step disturbs clk_out. The boost release and the first step from code 31 to 30 come together when clk_valid rises, and the largest change of one clk_out period in the 20 cycles after them is printed by the system bench (first_step_period_change_ns, README Results).

Limitations
-----------

The core and the DAC are drawn and simulated extracted (capacitance only); the detector, comparator, ladder, squarer and hold block are simulated as schematics with estimated wire loads.
The drain servo holds the drain at rest at 0.53 V at every corner, but it moves C_s's charge slowly, so after a sudden change of amplitude the bias takes 100 to 200 cycles to settle; the preloaded benches therefore start the bias at the model's class-C level.
With the boost, full code gives 461.7, 438.6 and 446.3 kOhm at tt, ss_1p08v_0c and ff_1p32v_70c (negres bench, extracted core and DAC, commit 327bd5a), above the plan's 430 kOhm; at the crossings ss_1p08v_70c and ff_wcs_1p32v_70c it gives 377.5 and 367.5 kOhm. The specification's row is 250 kOhm.
The period jitter figure is an estimate from .noise at the operating point, because ngspice has no periodic noise analysis and its devices are silent in transient runs.
