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

Cost of a time point
--------------------

A 2 ms stretch of run 1 (tt, schematic, 65 cycles) took 46,672 accepted and 5,918 rejected time points at a maximum step of a 512th of a cycle, or about 710 points a cycle, with 3.2 Newton iterations a point.
Loading the devices took 84% of the time, about 1.4 ms an iteration for some 270 PSP transistors and 81 rhigh pieces, and factoring and solving took 9%.
KLU cut the factoring time by a third but the whole run by 1%, and a trtol of 20 changed nothing, because the step is held by its maximum or by the squarer's edges.
A maximum step of a 256th of a cycle took 31,050 points (about 475 a cycle) and 21% less time.
The whole bench then ran at tt without a stall and with the same figures as at 512 points (function met, t_trip 8.31 against 8.13 ms, 258.6 cycles from det to valid, 190.8 nA), and run 1 at ss_1p08v_0c ran to its planned end, so the bench runs at 256 points a cycle.
The supply current after done was averaged over 50 cycles instead of 100 for a while, which changed it by under 0.01 nA at tt; at ss_1p08v_0c the logic's switched supply then averaged 0.131 V over cycles 10 to 60 after done, against the bench's 0.1 V, because it discharges slowly at 0 C, so the window is back at 100 cycles.

Counts of the co-simulated logic
--------------------------------

The whole of CI took 357 minutes of processor time on 8 cores (.ci/run on a clean clone, with the old kick), and the system bench took about 187 of them: run 1 waited 5.5 ms before it released por_n and then 256 cycles from det to valid, and run 2 waited 320 cycles after the step.
With the kick that no longer moves xin's dc (bench kick note), run 1 releases por_n at 1 ms and starts 4 mV below the trip, and run 2 waits 96 cycles after the step, where det fell 21 to 29 cycles after it at the three corners (system bench, extracted core and DAC, d701f63, with a wait of 192).
The co-simulated logic of run 1 confirms the trip over 64 cycles instead of 256 (its CONFIRM parameter), as run 2's logic already waits END_WAIT cycles instead of W: the analog chain from the trip through det, the logic's count and valid to the first step is the same, and the logic bench runs the full counts in Icarus.

The CI run of commit ca2e364 took 242 minutes of processor time, with the end-game run at ff_1p32v_70c repeated at 512 points a cycle after its latches jumped at 256 (design note on the latch jump) and the crossing configuration and the codestep bench added.
The settle bench's three envelope runs then took about 20 minutes a corner, most of it in the squarer's output stages, which switch on every cycle and only load the supply.
They now keep the squarer's input stage alone (its input pair, tail and loads, which is all that xin sees), as the codestep bench does.
At tt the 250 mV run took 151 s against 614 s, and the figures moved from 365.0 to 369.9 uV of growth, from 1187.6 to 1184.3 uV of decay and not at all in the fundamental over dc (1.768), `signoff sim signoff/gatxo.toml settle --corner tt` at commit d29eb53 with the change.

The CI run of commit 0c1f4d8, with the settle bench still simulating the whole squarer, took 111 minutes and 455 minutes of processor time on 8 cores (.ci/run on a clean clone with an empty HOME); the system bench took about 186 of them and the settle bench about 133.
The CI run of commit deb5e48, with the settle, code-step and model drive runs on the squarer's input stage, took 100 minutes and 311 minutes of processor time.
Its longest run was the system bench at ff_1p32v_70c, whose end game jumped at 256 points a cycle and ran again at 512.
The 200 minutes that CI may take are not met; the system bench alone is close to that figure.
The CI run of commit 8ab9d6e on record failed on the gatxo configuration after 113 minutes; the system bench at ff_1p32v_70c, which took 82 of its 90 minutes in the clean-clone run of deb5e48, is the likely cause, as its time-out is the only one that run came near.
The end game now runs at 512 points a cycle from the start (design note on the result latch jump) on a second thread beside run 1, so the bench at a corner takes as long as its longer run, not the sum of both; its processor time stays about the same.
The clean-clone run of that commit (e0033da) on a contended machine took about twice as long per bench as the run of deb5e48; the system bench ended within 57 to 64 minutes at every corner with function met, but the hold bench at tt passed its 5-minute time-out and the bias-loop bench at tt its 15, so gatxo failed on those two time-outs alone.
Every bench's time-out is now two and a half times its time on an idle 8-core machine or more (the system bench's end game at 512 points took up to 44 minutes) (hold 15, bias loop and duty 30, power-up and flow 20, rtl 10, system 110 minutes).
The clean-clone run of commit 61845de passed (.ci/run exit 0; gatxo and gatxo_crossing open only on their pending rows, gatxo_core and gatxo_dac signed off) in 77 minutes with 398 minutes of processor time on the same contended 8-core machine.
The clean-clone run of commit 272cb94 passed in the same way in 36 minutes with 175 minutes of processor time on an idle 8-core machine, the end game at ss_1p08v_0c included, which stalled at 512 points a cycle and ran again at 768 (design note on the result latch jump).
That is within the 200 minutes of processor time that CI may take, on that machine; the run of 61845de took 398 minutes on the contended machine above, so the margin depends on the machine, and the system bench (run 1 at 256 and the end game at 512 points a cycle at three corners) remains the largest part.
