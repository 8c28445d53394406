Length of the end-game run
==========================

The end game of the system bench started one code above the settled code with the crystal kicked 1 mV above the trip and waited 1024 cycles after the step.
At 512 points a cycle ngspice covers about 20 cycles a minute on this circuit (tt, schematic), so that run alone took over 60 minutes and the bench ran out of its time.
The comparator's hysteresis is now about 6 mV, so after the step the envelope has to fall 9 to 10 mV of gate amplitude before det falls.
At the settled code the envelope falls towards an equilibrium only about 20 mV lower, with a time constant of about 7,500 cycles, so that fall would take several thousand cycles.

The end game therefore sets up the states of the search around the step, rather than waiting for the envelope.
A first kick takes the crystal 1 mV above the trip one code above the settled code, so det rises and its hysteresis engages, and the search steps to the settled code after its first wait of 48 cycles.
A few cycles after the step, a second kick of the motional capacitor's charge, a whole number of cycles after the first, lands on the same phase of the motional charge and takes the amplitude 1.5 mV below the level where det falls, which the trip bench's falling ramp measures.
det then falls, and the search ends at its next sample, 128 cycles after the step.
Whether the settled code really lets the envelope fall is checked over the 100 cycles after done, where the envelope must not grow, and by the settle bench's decay row.
The run covers about 300 cycles.
