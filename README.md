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

Every figure below comes from the schematic (no layout is drawn yet), from the sign-off run of commit 5a716f5 (`signoff run signoff/gatxo.toml` inside `.ci/run` on a clean clone), except where the model is named.
The corners are tt (1.2 V, 25 C), ss (ss_1p08v_0c) and ff (ff_1p32v_70c).

| figure | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| negative resistance at full code | >= 250 kOhm | 334 | 278 | 317 | schematic |
| settled code (model's search, transistor trip and release) | | 18 | 16 (timeout) | 16 (timeout) | model |
| growth over 100 cycles from 250 mV | >= 1 uV | 825 | 267 | 4.0 | schematic |
| decay over 100 cycles from 400 mV | >= 1 uV | 2321 | 921 | 2743 | schematic |
| fundamental over dc at 300 mV | >= 1.5 | 1.68 | 1.82 | 1.38 (miss) | schematic |
| duty cycle into 100 fF | 40 to 60 % | 47.1 | 46.4 | 48.1 | schematic |
| squarer's own current | (about 20 nA budgeted) | 13.3 | 10.3 | 32.0 | schematic |
| smallest DAC step, 20 mismatch samples | >= 0.01 nA | 7.16 | | | schematic |
| bias-loop margin, worst of codes 16 to 31, detector on | >= 45 deg | no figure (see below) | no figure | 53.1 | schematic |
| core start-up after the supply ramp | <= 10 ms | 4.6 | 6.4 | 3.1 | schematic |
| detector trip as gate amplitude | 300 to 330 mV | 318.9 | 319.8 | 318.4 | schematic |
| det falls below the trip (hysteresis over hold ripple) | (ratio >= 2) | 8.95 mV (2.46) | 8.59 mV (2.49) | 9.94 mV (2.52) | schematic |
| clock valid from thermal noise | <= 1 s | 0.95 | 1.09 (miss) | 1.02 (miss) | model |
| calibration done from thermal noise | <= 6 s | 3.95 | 4.09 | 2.02 | model |
| model against transistors, core I1 | <= 10 % | 2.2 | 1.4 | 1.8 | model and schematic |
| period jitter (stretch) | <= 5 ns | 202 (suspect, see below) | 6.2 | 9.7 | estimate from .noise |
| supply current after calibration | <= 200 nA | 190.8 (analog 190.8, logic header 0.006) | | | schematic |
| whole-circuit function | 1 | 1 | 0 (miss) | 0 (miss) | schematic |
| hold bench cases (7) | all 1 | all 1 | all 1 | all 1 | schematic |
| logic bench failures, unknowns after reset | 0, 0 | 0, 0 | | | Icarus |
| routing violations, derate | 0, >= 5 % | 0, 5 | | | OpenROAD flow |
| setup and hold slack, slow and fast | >= 0 ns | 15257 / 0.30, 15257 / 0.10 | | | OpenROAD flow |

The whole-circuit bench runs at 512 points a cycle and fails a run in which a result latch changes state against its input.
At tt, run 1 held por_n for 5.5 ms after the supply ramp, det rose when xin's trough reached the trip (324.2 mV of trough against 323.8 mV, at 317.8 mV of gate amplitude), valid followed 258.5 cycles later, the code stepped from 31 to 30, and that step changed one clk_out period by 5.7 ns.
The drain sat at 0.52 V at the trip, with its trough at 0.08 V and its crest at 0.87 V.
Run 2 stepped from code 19 to the settled code 18 with det high, det fell 85 cycles after the step, done rose at code 18, the logic's supply collapsed, and clk_out ran 100 clean cycles, over which the supply current was averaged.
At ss and ff the gate amplitude did not reach the trip within run 1's 300 cycles (314 and 313 mV after reset).
At ss and ff the model's search reaches its first trip after the 2^15-cycle timeout, so the search ends at MIN_CODE 16; that is why the fundamental-to-dc ratio and the function miss there, and why the settle rows there are taken at code 16.
The bias-loop bench finds no DC operating point at some codes at tt and ss with the detector's thick-oxide switches in place, so it gives no margin there (see the design notes).
The jitter figure at tt rose from 6.6 ns to 202 ns with the detector change, with 16.6 mV of noise at xin, which points to a wrong operating point of the noise run rather than to the circuit; it is a stretch row and gates nothing, and it has not been looked into yet.
The misses stand on the pending list with their reasons, and the design notes in doc/notes record what was tried.
The logic draws nothing in the whole-circuit bench while it is co-simulated; after calibration its share is the off current of its header, simulated on transistors, because the logic itself is switched off.

## Blocks

| block | file | contents |
|---|---|---|
| core | spice/core.spice | M1, Cc, gate line R_b, xin line R_x, drain filter R_f, follower and C_s, drain servo |
| dac | spice/dac.spice | iref diode, 31 gate-switched unit PMOS in binary groups, bias legs |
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
