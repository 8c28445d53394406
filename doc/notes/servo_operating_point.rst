Operating points with the drain servo
=====================================

With the servo, the 0.5 um M1 and the extracted core, ngspice found no rest point at ss_1p08v_0c for full code without the boost, in the negres bench and in the model's Rneg deck.
Newton, gmin and source stepping failed, and the transient fallback ended with the drain at 0.029 V and the gate at 7 mV, which is no solution (M1 cannot sink the DAC's current there).
The negres bench accepted it because its rest check compared only the gate with lsout, and the model bench stopped on its check against the operating deck's 0.529 V.

The model's Rneg deck now starts the drain and its filter at 0.53 V and the gate line at the rest level of the operating deck at full code, and then finds the rest point at every corner (model bench, ss_1p08v_0c: clock valid 0.615 s).
The negres bench's check on the point without the boost also asks for the drain within 0.1 V of 0.53 V; that point is printed only, so when it is missed the bench says so and leaves the figure out.
Full code with the boost, the row's state, converged at every corner.
