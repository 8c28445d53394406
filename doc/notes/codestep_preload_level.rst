Codestep preload without a model level at the trip
==================================================

The codestep bench preloads the gate at the model's class-C level for full code with the boost at the trip amplitude.
At 1c930a1 the model finds no gate DC for that state above about 270 mV at tt, after the change that took its Rneg per state from runs at rest and continued the shift table past its ends.
Its drain-to-gate ratio grows past 2 there and the drain swing exceeds the drain's DC, so the fixed-point iteration on gm runs away and the bench stopped before its transient at every corner.

The preload now takes the level at the largest amplitude that has one, in steps of 5% of the trip down to 75%.
At the three corners this was 85% of the trip (about 272 mV), and the level lay 0.25 to 0.47 V.
The 120-cycle lead before the release must still show the drain settled within 5 mV over its last 10 cycles, so a preload that is off only lengthens the lead's settling and cannot pass unseen.
The bench prints the amplitude used (gate_dc_model_amplitude_mv).
