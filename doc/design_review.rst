Design review
=============

The plan was reviewed before any circuit was drawn, by readers who had only the specification and the plan.
Each finding below names a case that breaks the plan, its severity, the fix that the design carries, and the test or run that covers it.
A second reading of the plan found three cases about the logic's power switching and the first-trip timeout (P1 to P3), and a review of the first circuit and of the plan's changes found R17 to R37.
Where a run is named, its figures are in the sign-off report of that bench; where a part is not built yet, the case stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - serious
     - At the first trip the DAC is still at full code and the drain swings 1.1 to 1.2 times xin. If the drain dc sits too low, M1 clips at the trough before the detector trips and the search waits at code 31.
     - Trip at 315 mV. DAC units switched at their gates. The level shift takes its input through a drain filter, so the follower copy no longer clips and the drain dc at the trip rises from 0.45 V to 0.52 V at tt. First-trip timeout (R15).
     - system run 1 prints the drain dc at the trip at every corner; the start-to-trip runs at the crossings are not yet made
   * - R2
     - serious
     - The bias loop has 35 to 45 degrees of margin with an 8 pF coupling capacitor, lowest at low codes.
     - Cc is 20 pF. The gate line is 60 Mohm, twice the xin line, which recovers the margin that the drain filter costs.
     - biasloop bench at every code from MIN_CODE to 31 and every corner
   * - R3
     - serious
     - The end of the gate line draws about 25 nA peak at 32 kHz, so a weak follower rectifies and shifts the drain dc.
     - The follower copy clipped at its sinks, which pulled the drain dc down by 0.07 V. A 10 mm rhigh line with 1 pF filters the drain ahead of the followers, so the followers carry only the bias loop's band.
     - settle bench prints the level-shift output and drain dc at the 250 and 400 mV preloads; system run 1 prints the drain dc at the trip
   * - R4
     - minor
     - Two 6 mm lines on crystal nodes cost more loss than budgeted at ff.
     - Lines on crystal nodes are 10 mm or longer and written as 16 pieces. The drain filter adds a third line end on the drain.
     - negres bench at every corner
   * - R5
     - serious
     - The class-C gate dc can sink near 0 V at ff and 70 C, below what the level shift's sinks can reach.
     - Not fixed. The level-shift output at the 400 mV preload is 0.04 V even at tt, where the sinks still work; at ff the full-code amplitude stays below the trip. A drain level regulated against vref is the fix under study.
     - settle bench prints the level-shift output at the 400 mV preload; the drain spread is on the pending list
   * - R6
     - serious
     - A slow comparator edge into a plain inverter draws tens of nA of crowbar current.
     - The squarer's first inverter is current-starved. Its bias mirrors are thick-oxide devices, because the thin-oxide ones conduct nA at zero gate voltage at ff and 70 C.
     - duty bench prints the squarer's own current
   * - R7
     - serious
     - A full search is about an hour of CPU a corner, and a short wait ends at the wrong code.
     - The system bench makes two short runs, and the full search runs on the model.
     - system bench
   * - R8
     - minor
     - Numerical damping can be larger than the growth the settle rows measure.
     - Trapezoidal integration with a tight gmin, and a lossless tank check before each preloaded bench.
     - the lossless tank check in the settle, duty and system benches
   * - R9
     - minor
     - Start-up from the kT/C noise of the node, rather than the crystal mode's thermal amplitude, understates the start-up time.
     - The model starts from the mode's thermal amplitude.
     - model tests
   * - R10
     - minor
     - At power-up the hold node reads as a large amplitude for a few ms, and squarer edges in that window could raise valid.
     - det is accepted only when it is high at two samples 256 cycles apart, behind a reset synchroniser. det_en is held low while por_n is low, so the hold node stays preset through reset.
     - logic bench case startup_glitch; system run 1 holds por_n until the bias and xin's dc have settled, and checks that det stays low through reset, does not rise before xin's trough reaches the trip and that valid follows det by at least the confirm count (64 cycles in the co-simulated logic; the logic bench runs the full 256)
   * - R11
     - minor
     - A detector stuck high would take the search down to a code that barely sustains oscillation.
     - The search never steps below MIN_CODE.
     - logic bench case stuck_high_detector
   * - R12
     - minor
     - The co-simulated logic draws nothing in ngspice, so the supply figure would leave it out.
     - The clock is gated after done, and the supply figure adds the logic's current from the kit's Liberty data.
     - logic bench case clock_gated_after_done; system run 2 prints the analog and logic shares
   * - R13
     - minor
     - A transistor bisection for the settled code picks one code above the one where the search ends.
     - The settled code comes from the model's search.
     - settle bench prints the code
   * - R14
     - minor
     - The jitter stretch had no noise budget at the squarer input.
     - Estimated from .noise at the squarer input.
     - jitter bench (stretch row)
   * - R15
     - minor
     - A detector that never trips leaves the search waiting at full code with valid low.
     - After 2^15 cycles without a trip, seen on two consecutive cycles, valid and done rise and the search ends at MIN_CODE.
     - logic bench cases detector_never_trips and detector_never_trips_2e15
   * - R16
     - serious
     - The synthesised logic leaks about 30 nA and its clock costs more, against the few nA budgeted.
     - The logic is switched off by a header after done, with code, valid and done held in latches on the unswitched supply (hold block).
     - hold bench (header off current, latch current); system run 2 prints the logic's share, which is the header's off current
   * - P1
     - serious
     - With the logic switched off, por_n reaches only the unpowered reset synchroniser, so it cannot restart the search, and latches that wake with done set and code 0 leave the clock dead.
     - por_n on the unswitched supply clears the done and valid latches, which closes the header and opens the code latches.
     - hold bench cases restart_ok (por_n pulse after done), preset_set_ok (power-up with done = 1 and code = 0) and preset_clear_ok
   * - P2
     - serious
     - The co-simulated logic keeps driving its outputs after the header opens, so a wrong latch enable would still pass, and det_en is left to unpowered logic.
     - det_en derives from the latched done on the unswitched supply. In the system bench the logic's outputs pass through buffers on the logic's switched supply, so they collapse when the header opens.
     - system run 2 checks that vdd_logic collapses, that the latched code holds and that the clock runs clean for 100 cycles
   * - P3
     - serious
     - A detector that never trips lets the 2^15-cycle timeout latch code 31, which draws about 300 nA, and valid then rises near 1.5 s.
     - The timeout ends the search at MIN_CODE with valid and done high.
     - logic bench cases detector_never_trips and detector_never_trips_2e15 (code MIN_CODE at the timeout)
   * - R17
     - serious
     - The model's loss deck runs with the detector off, so its growth is about 17% faster than with the detector on, as during start-up.
     - The model takes the detector's share of the loss from two full-code runs of the whole circuit, with the detector on and off, and prints its own Rneg beside the transistor figure at full code with and without the boost.
     - model bench at every corner (rneg figures and clock_valid_time)
   * - R18
     - serious
     - The follower level shift stacks three thresholds, so the drain dc at the trip spreads from 0.37 V (ff) to 0.75 V (ss).
     - The two-follower shift is replaced by the drain servo: one follower copy of the filtered drain coupled to lsout through a 5 pF C_s, and a slow transconductor that sets lsout's dc so that the filtered drain sits near 0.53 V.
     - system run 1 prints the drain dc, trough and crest at the trip, and settle prints them at both preloads, at every corner
   * - R19
     - serious
     - M1 runs at an inversion coefficient near 2 at full code, so full-code Rneg is only 278 to 334 kOhm.
     - M1 is 0.5 um by 4 um, and full code with the start-up boost group carries the start-up margin (R32, R37).
     - negres at every corner, full code with the boost as its row and without it printed
   * - R20
     - serious
     - The minimum-length thin-oxide mirrors of the regulated-drain variant leak at ff and 70 C as much as they carry.
     - The variant was not kept. The servo's mirrors are thick-oxide devices of 0.9 um and longer.
     - settle and system at ff_1p32v_70c
   * - R21
     - serious
     - The level shift draws about 14 nA against 5 nA budgeted.
     - The follower has one 2 nA sink and the servo a tail of a fifth of an nbias unit; the slew boost draws nothing at rest. powerup prints the follower and servo currents.
     - powerup at every corner; system run 2 prints the supply current and its shares
   * - R22
     - minor
     - The drain filter's line end adds 21 kOhm of the 35 kOhm of loss at tt.
     - With the servo and the 1 um M1 the loss at tt was about 36 kOhm, of which M1's output conductance was about 13 kOhm and the three lines about 6 kOhm. With the 0.5 um M1 the model bench's loss deck gives 22.9 kOhm at tt at the drain's 0.53 V (extracted core and DAC, signoff sim of the model bench at tt).
     - the model bench prints the loss at each drain level (loss_at_drain_*_kohm); negres does not print it
   * - R23
     - serious
     - Thin-oxide presets leak into the hold charge at ff and 70 C, and a hysteresis below the hold ripple lets det toggle each cycle near the trip, so det first rises below the trip that the trip bench reports.
     - The presets and every switch on the hold and replica nodes are thick-oxide devices, and the comparator adds 1 nA to the replica while det is high, which lifts it by 5.6 to 6.9 mV, about 2.5 times the hold ripple. det now falls 8.6 to 9.9 mV of gate amplitude below the trip, which the model's search and the settled code take into account.
     - trip bench at every corner (rows trip_window, trip_hysteresis, trip_first_rise, trip_no_toggle); system run 1 checks that det does not rise before xin's trough is within 2 mV of the trip; ``make trip-mismatch`` ran the trip bench over 20 fixed-seed mismatch samples at tt outside CI (316.1 to 324.2 mV, doc/crossings.rst)
   * - R24
     - minor
     - Switching a DAC group on draws its gate charge from pbias and stretches one clk_out period after valid has risen.
     - Measured, not reduced.
     - system run 1 prints the largest clk_out period change after the first step (first_step_period_change_ns)
   * - R25
     - serious
     - The bias-loop bench ran with the detector off and at rest, and its phase check at 1 Hz rejected any integrating loop.
     - The bench runs with the detector on, sweeps from 10 mHz, judges the feedback sign from the gain's slope at the bottom of the sweep, and takes the smallest margin over every unity crossing, at every code from MIN_CODE to 31 and at full code with the boost. The codestep bench preloads the crystal at the trip with full code and the boost, raises valid with the code going to 30 on the same edge, as the logic does, and then steps the code to 29. It prints the drain's largest excursion of its cycle mean from the final value and the cycles until the mean stays within 5 mV of it. The drain settles in 117 to 168 cycles after the release and in 22 to 45 after the step to 29, far inside W, but dips by 214 to 232 mV at the release, more than the 125 mV that the drain headroom allows.
     - biasloop bench at every corner, at every code from 16 to 31 and at full code with the boost, and at ss_1p08v_70c (gatxo_crossing configuration); codestep bench at every corner, whose dip at the boost release stands on the pending list
   * - R26
     - serious
     - The whole-circuit run stalled where the squarer's first stage leaves its rail, and runs that passed by looser settings let a result latch jump to a second solution of a short trapezoidal step.
     - The system bench runs run 1 at 256 points a cycle and the end game at 512 with trapezoidal integration, repeats a run that stalls or whose latches jump once at 512 and 768 points a cycle, and every run fails if a result latch changes state while its input is on the other side of half supply, or if it ends short of its planned end. 512 points a cycle gave the same figures at tt with a third more time. The latches' inner nodes carry their estimated wire loads.
     - system bench at tt (function_typical) and at every corner
   * - R27
     - minor
     - The squarer's unit bench aborted on an undecoupled supply and still printed figures from the short run.
     - The squarer bench feeds the block through 10 Ohm and 1 nF and runs under signoff, which voids a run on any ngspice error or failed measure, so a run that stops short prints no figure.
     - squarer bench at every corner, rows squarer_duty_100mv, squarer_duty_300mv, squarer_duty_420mv, squarer_hysteresis and squarer_current
   * - R28
     - serious
     - No row used the hold bench, so signoff run skipped it.
     - Rows of the project's own configuration on each of the hold bench's cases.
     - hold bench at every corner (rows hold_powerup, hold_search, hold_after_done, hold_restart, hold_wake_set, hold_wake_clear)
   * - R29
     - serious
     - A wider M1 lowers the class-C gate dc, which would pin lsout at its floor at the 400 mV preload.
     - M1 is not made wider; it is 0.5 um by 4 um.
     - settle prints the gate dc at both preloads at every corner, and the model's class-c gate level it starts from
   * - R30
     - serious
     - A servo with a 1 nA tail puts its zero near the crossover and leaves about 37 deg at ss.
     - The servo's tail is a fifth of an nbias unit (l=26 um), which keeps its transconductance below 7 nS at every corner.
     - biasloop at every corner and code with the detector on; no operating point at some codes at tt and ss_1p08v_0c (pending list)
   * - R31
     - serious
     - A valid timeout counted from the squarer's first toggles expires before a normal trip, and a runt at a counter carry can jump the count.
     - valid rises only from the confirmed trip or from the 2^15 timeout, whose terminal count must be seen on two consecutive cycles; a count that jumps to the terminal value restarts the wait.
     - logic bench cases normal_startup_late_trip, runt_at_carry, runt_at_carry_partial_load and runt_at_carry_2e14
   * - R32
     - serious
     - With the first M1 the full-code Rneg at ss with wcs load capacitors gives a start-up time past 1 s.
     - A boost group of 48 units (about 410 nA at tt) is on from power-up until valid is latched, held off by the hold block's clk_valid on the unswitched supply. A 10 pF reservoir on pbias and another on the boost group's gates keep the drain's coupling through the units' overlap from moving their current, which gives at least 430 kOhm at the three corners; two crossings stay below it (design note on the boost gate reservoir).
     - negres at every corner (full code with the boost); clock_valid_time from the model; the crossings outside CI
   * - R33
     - minor
     - A 0.57 V drain puts the crest at the trip above vdd - 0.12 V at 1.08 V.
     - The servo holds the drain near 0.53 V at every corner.
     - system run 1 prints the drain dc, trough and crest at the trip
   * - R34
     - minor
     - The current table and budget disagreed, and the loss sets the core's share.
     - One budget of 181 nA in the datasheet; the loss is not yet down to 25 kOhm (R22).
     - system run 2 prints the supply current and its shares
   * - R35
     - minor
     - A make-before-break order on a DAC group's switches shorts pbias to vdd.
     - No make-before-break order is used. The boost group releases when valid is latched, together with the first step, so one period change covers both.
     - system run 1 prints the period change at the boost release and the first step
   * - R36
     - minor
     - A por_n pulse shorter than the logic supply's rise releases the logic's reset before its supply is up.
     - The hold block drives logic_rst_n, low while por_n is low or while the logic's supply is below about half of vdd.
     - hold bench case short_por_ok (30 ns por_n pulse after done), row hold_short_por at every corner
   * - R37
     - serious
     - At ff and 70 C the 1 um M1 reaches a class-C gate dc of 0 V at 296 mV with 190 nA, below the trip.
     - M1 is 0.5 um by 4 um, with the boost group sized for its lower gm.
     - model bench at every corner prints the gate amplitude at which the gate dc reaches 0 V at the settled current (gate_dc_zero_amplitude_mv)
