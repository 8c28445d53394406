Preloaded benches with the drain servo
======================================

The preloaded benches kick the crystal's motional capacitor to a set amplitude at the start of a run.
With the follower level shift the bias followed such a kick within about 100 cycles.
With the drain servo it does not, because the class-C gate dc of the kicked amplitude lies 0.1 to 0.3 V below the rest level, and lsout can only move as fast as the servo moves C_s's charge.

Three benches failed on it (schematic runs with the servo, 0.5 um M1 and the boost group):

- The settle bench's drain took 180 to 280 cycles to come within 5 mV of its rest value, and repeated runs with more settling cycles took the bench past its time at ss_1p08v_0c.
- The duty bench gave 39.6% at ss_1p08v_0c against 40%, because xin's dc was still 110 mV low 100 cycles after the kick.
- In system run 1 at ss_1p08v_0c the kick during the supply ramp drove the gate and lsout below vss, the drain then sat at the supply (1.05 V, crest clipped at 1.107 V) and fell only to 0.84 V in 450 cycles, the DAC left saturation, the amplitude decayed from 342 to 306 mV and det never rose.

The fix is to start the bias where the kicked amplitude needs it.
Each of these benches takes the gate dc of the class-C balance at its code and amplitude from the model (CornerModel.oscillator.operating), and starts the gate and lsout at that level, no lower than 10 mV, and the drain and its filter at the servo's 0.53 V, by an .ic line.
System run 1 now starts with the supply up and the bias at the level for full code with the boost, instead of kicking during the supply ramp; the powerup bench covers the ramp.
With the preload the settle bench's drain came within 5 mV of rest after 89 to 132 cycles (tt, ss_1p08v_0c and ff_1p32v_70c, schematic), so the settle bench waited 160 cycles before its window, and the duty cycle at ss_1p08v_0c was 49.3% (extracted core and DAC). The bench kick note tells why the drain settled so slowly, and how the settling cycles came down to 60.
