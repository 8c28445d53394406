Early det in the first-trip run
===============================

The whole-circuit run from the supply ramp (system run 1, tt, schematic, 512 points a cycle) set det at 0.53 ms, 7 cycles after the detector was enabled, with the gate amplitude at 316.1 mV against a trip of 318.9 mV.
valid followed 258 cycles later, 151 cycles after the gate amplitude reached the trip, so the run failed its check that det waits for the trip.

The cause is the dc level of xin after the supply ramp.
xin is biased from vref through the 30 Mohm line, with about 14 pF on the pin, and the gate dc and the drain move by 0.2 to 0.5 V while the core's bias settles.
Coupled through Cc and C0, these moves left xin's dc 26 mV below vref at 0.5 ms, 5 mV below at 3 ms and 1 mV below at 6 ms.
The negative-peak detector reads the trough of xin against a replica of the ladder tap, so the low dc read as 26 mV more amplitude.
The trough also lies about 1.4 mV deeper than the fundamental's amplitude, because xin carries some harmonic content.
In operation the crystal needs about 0.8 s to reach the trip, so this cannot raise det after a real power-up.

The run now kicks the crystal 4 ms after the start of the supply ramp, when xin's dc is within 3 mV of vref and still settling slowly.
Until the kick there is no oscillation, and det and valid must stay low.
det may then rise only once the trough of xin, measured against vref in each cycle, is within 2 mV of the trip that the trip bench measures on a sine, and valid must follow det by at least 256 cycles.
