# GATXO

GATXO is a 32.768 kHz Pierce crystal oscillator for the always-on timer domain of an application processor on IHP SG13G2.
After start-up it is meant to draw at most 200 nA from 1.2 V, and it calibrates its own drive at every power-up.
The core transistor runs in class C: its drain current comes from a 5-bit PMOS current DAC, and its gate is capacitor-coupled to the crystal and biased through a long rhigh line from a follower copy of its drain, whose DC a slow servo sets so that the drain sits near 0.53 V.
As the amplitude grows, the gate's dc level sinks and the device conducts only near the peaks, which gives more fundamental current per unit of dc current and limits the amplitude.
A peak detector, a comparator and a threshold ladder measure the amplitude once, while a search in SystemVerilog lowers the DAC code until the amplitude falls below the target, and then switches them off.

```
 vref ─[R_x 30M]─┐                                    ┌── vdd
                 │             crystal                │   dac: 31 unit PMOS, gate-switched
 xin pin ────────┼───────[ Rm Lm Cm ∥ C0 ]────────────┼── xout pin = drain
 12 pF + pad   [Cc 20p]                               │   12 pF + pad
                 │ gate                               │
                 ├───[M1]─────────────────────────────┤
                 └──[R_b 60M]── lsout ─┬─[C_s 5p]── follower ◄─[R_f 30M, 1p]┘  (AC copy of the drain)
                                       └──────────── servo ◄── filt, vref     (drain DC held near 0.53 V)
 xin ── detector (PMOS negative-peak follower, hold cap) ──┐
 ladder tap ── replica follower ───────────────────────────┴─ comparator ─ det ─► search logic
 xin, vref ── squarer ── clk_out (100 fF) ─► search logic
 search logic ── code[4:0] ─► dac ;  det_en ─► detector, comparator, ladder
```

## Getting started

```
make        # the whole circuit with its search logic at the typical corner, printing its figures
make test   # the measurement tests, then signoff run on every configuration in signoff/
```

`make tt` runs every bench at the typical corner. `make layout` draws the core and the DAC (build/gds) and extracts them (build/pex), and `make test` does so before its sign-off runs. `.ci/run` installs the Python packages of `requirements.txt` and runs `make test`, then prints the pending list.
Two records run outside CI: `make crossings` runs each block's shortest bench at the crossings of the ranges, and `make trip-mismatch` runs the trip bench over 20 mismatch samples; their results are in doc/crossings.rst.

## Sign-off

`signoff` is the project's sign-off command and a tool the project needs, alongside ngspice, Icarus Verilog, Yosys and OpenROAD.
The bias mirrors, the DAC switches and the detector's switches and presets are thick-oxide sg13_hv devices and everything else is sg13_lv, rhigh and cap_cmim, for the reasons given in the datasheet.
It runs the benches at the three corners of the specification, holds every figure to the locked limits in `signoff/gatxo.limits.toml`, and prints a verdict as its last line.
Only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item stands on the pending list, `signoff/pending`, with its reason.

## Results

The figures below come from the sign-off run of `.ci/run` on commit deb5e48 (a clean clone, 8 cores), which simulates the drawn core and DAC extracted (capacitance only) and the other blocks as schematics, except where the schematic or the model is named; the hold and loss rows come from `signoff sim` runs of commits 10d341c to 3f53702, and the bracketed clock-valid times from the same CI run's model bench.
The corners are tt (1.2 V, 25 C), ss (ss_1p08v_0c) and ff (ff_1p32v_70c). A blank cell was not run at that corner.

| figure | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| negative resistance at full code with the boost | >= 250 kOhm (plan 430) | 461.7 | 438.6 | 446.3 | extracted |
| negative resistance, core configuration | >= 250 kOhm | 466.6 | 440.3 | 454.8 | extracted core |
| settled code (model's search, transistor trip and release) | | 16 | 17 | 16 | model |
| growth over 100 cycles from 250 mV | >= 1 uV | 369.9 | 320.2 | 470.7 | extracted, squarer's input stage |
| decay over 100 cycles from 400 mV | >= 1 uV | 1184.3 | 1153.9 | 1407.6 | extracted, squarer's input stage |
| fundamental over dc at 300 mV | >= 1.5 | 1.768 | 1.772 | 1.740 | extracted, squarer's input stage |
| duty cycle into 100 fF | 40 to 60 % | 50.2 | 51.2 | 48.7 | extracted |
| squarer alone, duty at 300 mV | 45 to 55 % | 50.2 | 51.1 | 48.8 | schematic squarer |
| squarer's own current at 300 mV | <= 15 nA (tt) | 13.1 | 10.1 | 30.7 | schematic squarer |
| smallest DAC step, 20 mismatch samples | >= 0.01 nA | 6.34 | | | extracted |
| boost group current, 20 mismatch samples | | 392 to 419 nA | | | extracted |
| bias-loop margin, worst code, detector on | >= 45 deg | 50.4 | 50.7 | 52.2 | extracted |
| drain dip at the boost release, cycle mean | <= 125 mV | 226.1 | 220.6 | 218.6 | extracted, squarer's input stage |
| drain settling after the boost release, 5 mV | <= 256 cycles | 129 | 169 | 137 | extracted, squarer's input stage |
| drain dip at the step from 30 to 29 | <= 125 mV | 20.3 | 27.6 | 13.7 | extracted, squarer's input stage |
| drain settling after the step from 30 to 29 | <= 256 cycles | 32 | 29 | 22 | extracted, squarer's input stage |
| core start-up after the supply ramp | <= 10 ms | 3.94 | 6.13 | 2.47 | extracted |
| detector trip as gate amplitude | 300 to 330 mV | 319.6 | 320.3 | 319.0 | extracted |
| clock valid from thermal noise | <= 1 s (plan 0.85) | 0.579 (0.642) | 0.615 (0.687) | 0.581 (0.644) | model, whose start-up Rneg lies above the negres bench's, so these times are low; in brackets with the model's loss raised by the 38 to 39 kOhm by which its full-code Rneg exceeds the transistors', which still leaves its Rneg with the boost 48 to 56 kOhm above the negres bench's |
| calibration done from thermal noise | <= 6 s | 4.33 | 4.11 | 4.33 | model |
| model against transistors, core I1 | <= 10 % | 4.26 | 3.73 | 4.86 | model and extracted, squarer's input stage |
| core loss at the drain's 0.53 V | (plan 25 kOhm) | 22.9 | | | model deck, extracted |
| drain at the first trip, dc, trough, crest | | 0.523, 0.034, 0.994 | 0.526, 0.039, 0.978 | 0.532, 0.038, 1.021 | extracted |
| clk_out period change at the boost release and first step | | 662 ns | 666 ns | 702 ns | extracted |
| supply current after calibration | <= 200 nA (tt) | 163.5 | 179.4 | 198.9 | extracted |
| whole-circuit function | 1 | 1 | 1 | 1 | extracted |
| period jitter (stretch, from .noise) | <= 5 ns | 6.61 | 6.26 | 9.01 | estimate, schematic |
| hold bench cases (7) | all 1 | all 1 | | | schematic |

The whole-circuit bench runs its run 1 at 256 points a cycle and its end game at 512, both at once, and fails a run in which a result latch changes state against its input; a run 1 that stalls or whose latches jump is repeated once at 512 points a cycle, and an end game at 768, where the same check applies.
Run 1 starts with the bias at the model's class-C level for full code with the boost and the crystal 4 mV below the trip, releases por_n after 1 ms, and at every corner det rose, valid followed (the co-simulated logic confirms over 64 cycles; the logic bench runs the full 256) and the code stepped to 30.
det rose at 308.8 to 313.3 mV of gate amplitude, 6 to 11 mV below the trip bench's trip, within the specification's window.
The boost release and the first step come together at valid and change one clk_out period by 0.66 to 0.70 us.
Run 2 ended at the settled code at every corner, with the logic's switched supply collapsed, the code held and 100 clean cycles after done; in that run the end game at ff jumped at 256 points a cycle and was rerun at 512, where the latches held, and the clean-clone run of e0033da, with the end game at 512 from the start, gave the same function and supply currents at every corner; the table's supply currents are those of the clean-clone run of 272cb94, whose end game at ss_1p08v_0c ran at 768 points a cycle after a stall at 512.
The drain's trough at the first trip lies at 34 to 39 mV, below the 0.1 V that the plan aims at, and its crest at ff at 1.021 V, 0.299 V below vdd.
The code-step rows come from one run a corner that starts at the trip with full code and the boost, raises valid with the step to code 30 and later steps to 29.
The settle, code-step and model runs keep the squarer's input stage alone, which loads xin as the whole squarer does; its output stages, which only load the supply, are left out of those decks.
The drain's mean falls by more than 0.2 V at the release, because the gate's class-C level drops by about 0.2 V and follows only through R_b into Cc.
The misses stand on the pending list with their reasons, and the design notes in doc/notes record what was tried.

## Blocks

| block | file | contents |
|---|---|---|
| core | spice/core.spice | M1, Cc, gate line R_b, xin line R_x, drain filter R_f, follower and C_s, drain servo |
| dac | spice/dac.spice | iref diode, 31 gate-switched unit PMOS in binary groups, a 48-unit start-up boost group, pbias reservoir, bias legs |
| detector | spice/detector.spice | PMOS negative-peak follower on xin with hold capacitor, replica on the ladder tap |
| comparator | spice/comparator.spice | continuous-time comparator, hold against replica |
| ladder | spice/ladder.spice | rhigh string from vref with its enable switch |
| squarer | spice/squarer.spice | comparator of xin against vref with hysteresis, current-starved first inverter, output driver |
| hold | spice/hold.spice | header of the logic's supply, latches for code, valid and done, detector enable, all cleared by por_n, and the logic's reset held until its supply is up |
| search logic | rtl/gatxo_cal.sv | reset synchroniser, det synchroniser, wait counter, state machine, clock gate |
| top | spice/gatxo.spice | gatxo (the analog blocks) and gatxo_chip (with the hold block); the logic joins in the benches by co-simulation |

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, 0 to 70 C |
| xin, xout | analog | crystal pins; xout is the core drain |
| vref | input | 0.6 V system reference for the ladder and the dc level of xin |
| iref | input | 8 nA bias current sunk by the system from the PMOS diode in the dac block |
| clk_out | output | squared 32.768 kHz clock into 100 fF |
| por_n | input | power-on reset, active low, on the unswitched supply |
| clk_valid, cal_done | output | latched valid and done |
| code4 to code0 | output | latched DAC code |
| det | output | comparator output to the search logic |
| vdd_logic | output | switched supply of the search logic |
| code_in4 to code_in0, valid_in, done_in | input | the search logic's outputs |
| logic_rst_n | output | reset of the search logic, low while por_n is low or the logic's supply is below about half of vdd |

The ports are those of gatxo_chip. The search logic has the ports clk, rst_n and det in, and code[4:0], det_en, valid and done out.
Its parameters are W (crystal cycles between steps, 8192) and MIN_CODE (16).

## Repository

| folder | contents |
|---|---|
| spice | blocks and top |
| benches | decks and command benches, with their measurement code |
| rtl, tb | search logic and its self-checking testbench |
| model | describing-function model of start-up and calibration |
| flow | stock OpenROAD flow of the search logic |
| signoff | configuration, locked limits and the pending list |
| tests | pytest tests, with tests/cases and tests/faults |
| layout | klayout.db scripts of the drawn core and DAC, and the pruning of their extractions |
| records | configurations of the runs made outside CI (crossings, trip over mismatch) |
| doc | design review table, datasheet and design notes |
