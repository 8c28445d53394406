Length of the end-game run
==========================

The end game of the system bench started one code above the settled code with the crystal kicked 1 mV above the trip and waited 1024 cycles after the step.
At 512 points a cycle ngspice covers about 20 cycles a minute on this circuit (tt, schematic), so that run alone took over 60 minutes and the bench ran out of its time.
The comparator's hysteresis is now about 6 mV, so after the step the envelope has to fall 9 to 10 mV of gate amplitude before det falls.
At the settled code the envelope falls towards an equilibrium only about 20 mV lower, with a time constant of about 7,500 cycles, so that fall would take several thousand cycles.

The end game therefore sets up the states of the search around the step, rather than waiting for the envelope.
A first kick takes the crystal 1 mV above the trip one code above the settled code, so det rises and its hysteresis engages, and the search steps to the settled code after its first wait of 48 cycles.
A few cycles after the step, a second kick of the motional capacitor's charge, a whole number of cycles after the first, lands on the same phase of the motional charge and takes the amplitude 8 mV below the level where det falls, which the trip bench's falling ramp measures.
A first version aimed 1.5 mV below that level (tt, schematic): the second kick took off the 11.1 mV it was meant to, but the amplitude had grown by 4 mV between the kicks while the bias recovered from the first one, so it ended 2.5 mV above the release, det stayed high and the search stepped past the settled code.
Each kick leaves xin's dc up to 0.24 V low, recovering with a time constant of about 2 ms, so the search samples det 320 cycles after the step.
The envelope's change over the 100 cycles after done is printed but not judged, because the bias is still recovering from the kicks there; whether the settled code lets the envelope fall is the settle bench's decay row.
The run covers about 500 cycles.
