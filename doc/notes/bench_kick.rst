The kick moved xin's dc
=======================

The preloaded benches start the crystal's motional energy by a 1 us current pulse that charges the motional capacitor Cm.
The pulse ran from xin into the motional node, so it took its charge, 5.6 pC for a 2,222 V kick, from xin's node.
Once the oscillation settled about its mean, Cm's charge returned to its dc value and that charge stayed on xin's 13.5 pF load, while the motional branch passed the same charge to xout.

In a preloaded run at code 16 and 250 mV of gate amplitude (tt, reltol 1e-4, extracted core and DAC, the settle bench's deck):

- xin's cycle mean was 0.367 V in the first cycle against vref's 0.600 V, 0.524 V after 10 cycles and 0.586 V after 80;
- xout's was 0.91 to 1.03 V over the first 10 cycles and still 0.51 to 0.57 V after 80, against the servo's 0.53 V.

This is why the preloaded benches needed 100 to 160 settling cycles, why system run 1 waited 5.5 ms before it released por_n, why det rose up to 84 cycles before the gate amplitude reached the trip in system run 1 (xin's trough lay deeper than the amplitude), and why the end game waited 320 cycles after the step.

The kick now runs from xout into the motional node, so its charge goes round the motional branch as the motional current does, and no node keeps any once the oscillation settles about its mean.
In the same run, xin's cycle mean was 0.590 V in the first cycle and 0.600 V after two, the gate's dc held within 1 mV of its preload from the second cycle, and xout came within 5 mV of its 0.527 V rest value after about 20 cycles.
The settle bench now waits 60 cycles before its window at 250 and 300 mV and 160 at 400 mV, where the drain settled after 88 to 129 cycles (it still repeats a run whose drain has not settled), the duty and model drive runs 40, and system run 1 releases por_n at 1 ms and starts 4 mV below the trip.
The end game first waited 192 cycles after the step, from the 59 to 102 cycles after the step in which det fell with the old kick at tt and ss_1p08v_0c; with the new kick det fell 21 to 29 cycles after the step at the three corners (d701f63), and the wait is now 96 cycles.

A reltol of 1e-3 instead of 1e-4 halved the time of the same run, but stalled its step at the supply node after 0.2 to 1.7 ms, with the old kick and the new one and with the DAC's units merged or not, where 1e-4 ran to the end; the preloaded runs keep 1e-4.
