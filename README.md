# atimon

atimon is a duty-cycled brown-out monitor hard macro for the always-on domain on SKY130. It runs from the supply that it watches and raises FLAG while VDD is below 1.62 V. Once per cycle of the 1 MHz bench clock a switched-capacitor divider samples VDD onto node X, and a PMOS-input StrongARM comparator decides whether X is below VREF, the output of a three-transistor subthreshold reference. A 6-bit capacitive trim DAC shifts X to cancel the comparator offset, and the trim code is found by a successive-approximation search each time the macro wakes. The comparator's tail is a current source on a bias of the macro's own, switched at its source, so its offset does not follow VDD from the wake to the trip, and the last two bits of the search are each the majority of three firings, because the comparator's noise is about 0.2 mV rms.

```
            +-------+ VREF
VDD --------| ref3t |----------+---------------------------+
            +-------+          | X reset (calibration)     | INN held on C_H
            +-------+     +----+----+   X    +-----------+ v  +---------+ DEC +------------+
VDD --------| scdiv |-----| node X  |------->| strongarm |--->| srlatch |---->| atimon_cal |--> FLAG, READY
            +-------+     +--+---+--+        +-----------+    +---------+     |   (RTL)    |
                        C_SP |   | C_SN            ^ PH_CMP                   +-----+------+
                     +-------+---+-------+         |                                | TRIM, HALF, CAL, RUN
                     | trimdac  BP   BN  |<--------+--------------------------------+
                     +-------------------+         |
CLK --[dlclkp: EN & !PD]--> GCLK --------------> phasegen (PH_RST, PH_STEP, PH_CMP)
```

## Results

All figures are from the CI run of commit ceef640 (`.ci/run` on a fresh clone, 2026-12-27, with an empty HOME), read from the logs that `signoff run` keeps of each bench at each corner. The comparator, its latch and the trim DAC are simulated from their extracted layouts (capacitance only), and the reference, divider, phase generator and the comparator's bias from their schematics with estimated wire loads. The view column says which view a row's own block was in. That run ended SIGNOFF OPEN for signoff/atimon.toml and signoff/crossings.toml and SIGNOFF PASS for signoff/strongarm.toml and signoff/trimdac.toml. What failed is on the pending list: supply_current, model_agreement_wake_1v95 on seed 1 (its search saw DEC set and cleared at the same input, so it gave no value) and cap_corner_shift. The start-up capacitor of the comparator's bias takes a mismatch draw ahead of the comparator in netlist order, so every mismatch sample of this run differs from those of earlier runs. The rows without mismatch read the same figures as the CI run of commit 9477682 before it.

| Row | Limit | View | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| function_typical, wrong decisions | 0 | schematic and extracted | 0 | | |
| function_corners, wrong decisions (0 °C and 85 °C) | 0 | schematic and extracted | 0, 0 | 0, 0 | 0, 0 |
| trip_point (27 °C; 0 °C and 85 °C) | 1.539 V to 1.701 V | schematic and extracted | 1.6095 V; 1.6135 V, 1.6205 V | 1.5975 V, 1.6295 V | 1.5895 V, 1.6035 V |
| trip spread, 8 mismatch samples at tt (stretch goal 1.5795 V to 1.6605 V at 3σ, missed by 1.7 mV) | | schematic and extracted | σ 11.4 mV, 3σ 1.5778 V to 1.6462 V | | |
| startup (0 °C and 85 °C) | 100 µs | schematic and extracted | 84.8 µs | 84.8 µs | 84.8 µs |
| residual_offset, 10 mismatch samples | 2 mV | extracted comparator and DAC | 1.282 mV worst | 1.262 mV worst | 1.524 mV worst |
| raw_offset, 10 mismatch samples (reported) | | extracted comparator | −10.70 mV to −1.28 mV, σ 2.94 mV | −9.97 mV to −0.55 mV, σ 2.97 mV | −12.75 mV to −2.58 mV, σ 3.23 mV |
| trim_span | 60 mV | extracted DAC | 61.8 mV | 61.6 mV | 62.0 mV |
| decision_time | 10 ns | extracted comparator and latch | 5.99 ns | 9.33 ns | 4.99 ns |
| reference_noise (0 °C, 85 °C), over the whole band of the pole | 150 µV | schematic | 67.6 µV, 78.0 µV | 64.8 µV, 72.4 µV | 70.9 µV, 84.5 µV |
| reference_startup | 90 µs | schematic | 2.57 µs | 17.6 µs | 0.31 µs |
| supply_current (missed, pending) | 3 µA | schematic and extracted, kit cells from their layouts | 3.288 µA | | |
| powerdown_current | 50 nA | schematic and extracted, kit cells from their layouts | 20.5 nA | | |
| ramp_start_clear (project's row; 0 °C and 85 °C) | 0 | schematic and extracted | 0, 0 | 0, 0 | 0, 0 |
| ready_flag_valid (project's row; 0 °C and 85 °C) | 0 | schematic and extracted | 0, 0 | 0, 0 | 0, 0 |
| mode_gap, 10 samples (project's row) | ±0.2 mV | schematic and extracted | −0.015 mV to 0.034 mV | −0.022 mV to 0.035 mV | −0.134 mV to 0.144 mV |
| vref_hold, 10 samples (project's row) | ±0.2 mV | schematic and extracted | −0.009 mV to −0.006 mV | −0.013 mV to 0.009 mV | −0.001 mV |
| dpdn_floor (project's row; 0 °C and 85 °C) | −0.2 V or more | extracted comparator | −0.051 V, −0.025 V | −0.034 V, −0.023 V | −0.059 V, −0.028 V |
| model_agreement | 5 mV | model against schematic and extracted | 1 mV | 1 mV | 1 mV |
| model_agreement_wake_1v95, seeds 1 and 2 (project's row; seed 1 not measured, pending) | 5 mV | model against schematic and extracted | seed 1 no value, seed 2 1 mV | | |
| model_trip_typical (project's row) | 1.539 V to 1.701 V | model | 1.6105 V | | |
| logic_bench, logic_reset | 0, 0 | RTL and model in Icarus | 0, 0 | | |
| flow_violations | 0 | routed logic | 0 | | |
| setup and hold slack, ss_100C_1v40 and ff_n40C_1v95 with a 5% derate | 0 ns or more | routed logic, OpenRCX parasitics | 396.41 ns and 0.363 ns, 399.17 ns and 0.180 ns | | |
| bias_startup, worst of five cases (project's row; 0 °C and 85 °C) | 72 µs | schematic bias, extracted comparator | 24.0 µs, 23.6 µs | 32.6 µs, 30.0 µs | 20.8 µs, 20.8 µs |
| powerup_flag, wrong reads (project's row) | 0 | schematic and extracted | 0, code −1 | | |

The project's rows keep cases of the design review: ramp_start_clear and ready_flag_valid (R2-1, R2-2), mode_gap (R3-1), vref_hold (R3-2), dpdn_floor (R3-6), tail_margin (R5-2) and bias_startup, bias_startup_crossings and powerup_flag (R6-1), and the model's own cases (model_agreement_wake_1v95, model_trip_typical). The residual is read in the normal connection at 1.62 V after a search at the corner's supply (1.8 V, 1.4 V and 1.95 V), so it holds the comparator's drift between the two. The raw offset's mean of −5.5 mV to −8.1 mV is systematic and is trimmed out. Its sigma at ss_cold is 2.97 mV here, inside the 4 mV that the plan's scaling bound asks there. The differently drawn samples of the CI run of commit 9477682 read 4.40 mV on the same pair, so ten samples leave that bound near its edge.

biasstart ramps the comparator's bias, with the comparator as its load, from 0 V in 1 µs, 5 µs, 100 µs and 1 ms with PD low, and once more with PD falling 4 µs after a 1 µs ramp, and reads when PB comes within 2 mV of its operating point. powerup ramps the whole macro to 1.8 V in 5 µs with PD low, raises EN at the end of the ramp, and reads READY and FLAG at eleven clocks at 1.8 V and six at 1.50 V.

The drawn blocks alone, in the same CI run:

| Configuration | Row | Limit | tt (0 °C, 85 °C) | ss_cold | ff_hot | Area |
|---|---|---|---|---|---|---|
| signoff/strongarm.toml | decision_time | 10 ns | 6.23 ns, 5.64 ns | 9.33 ns, 7.86 ns | 5.12 ns, 4.99 ns | strongarm 2416 µm², srlatch 248 µm² |
| signoff/strongarm.toml | dpdn_min (project's row) | −0.2 V or more | −0.051 V, −0.025 V | −0.034 V, −0.023 V | −0.059 V, −0.028 V | |
| signoff/strongarm.toml | tail_margin (project's row) | 0 V or more | | 0.246 V, 0.263 V | | |
| signoff/strongarm.toml | comparator_noise, an estimate (project's row, reported) | | 231 µV | 199 µV | 268 µV | |
| signoff/trimdac.toml | trim_span | 60 mV | 61.8 mV, 61.8 mV | 61.6 mV, 61.6 mV | 62.1 mV, 62.0 mV | trimdac 12187 µm² |
| signoff/trimdac.toml | trim_step_max (project's row) | 1.02 or less | 1.016, 1.015 | 1.013, 1.013 | 1.019, 1.019 | |
| signoff/trimdac.toml | half plate against half the mean step (project's rows) | 0.99 to 1.01 | 1.000 to 1.002 | 0.995 to 1.007 | 0.998 to 1.005 | |

Both drawn blocks' configurations run the macro's own decks. The trim bench loads the DAC with the macro's reference, phases, divider, comparator in reset and bias, and reads the same span in both configurations. The comparator's bias is read into the comparator's benches from its schematic, because it is not drawn. The trim DAC's planted layout fault (a missing via on one bit's route) was caught by LVS.

signoff/crossings.toml in the same run:

| Row | Limit | Crossing | Figure |
|---|---|---|---|
| reference_startup | 90 µs | fs, 1.4 V, 0 °C, res and cap high | 43.6 µs |
| startup | 100 µs | fs, 1.4 V, 0 °C, res and cap high | 84.8 µs |
| decision_crossings (project's row) | 10 ns | sf and fs, 1.4 V, 0 °C | 7.83 ns, 9.29 ns |
| tail_margin_crossings (project's row) | 0 V or more | sf and fs, 1.4 V, 0 °C | 0.184 V, 0.440 V |
| cap_corner_trip (project's row) | 1.539 V to 1.701 V | tt with cap high, cap low | 1.6057 V, 1.6344 V |
| cap_corner_shift (project's row, missed, pending) | ±12 mV | tt with cap high, cap low | −12.5 mV, +16.2 mV |
| bias_startup_crossings, worst of five cases at each crossing (project's row) | 72 µs | the seven crossings | 33.5 µs at sf, 1.4 V, 0 °C |

The planted fault of the divider (a wire estimate on X ten times too large) was caught by cap_corner_trip.

Other figures from the same run:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| N_WAIT (monitor) | 72 | 72 | 72 |
| VREF settled after EN, and the comparator's bias within 2 mV (monitor; tt at 27 °C, ss_cold at 0 °C, ff_hot at 85 °C) | 3.3 µs, 82.3 µs | 18.3 µs, 81.3 µs | 1.3 µs, 81.3 µs |
| VREF (refstart) | 143.8 mV | 143.0 mV | 141.4 mV |
| Reference current (refstart) | 481 nA | 74.9 nA | 3.81 µA |
| LSB at 1.4 V (trim, extracted DAC) | 1.99 mV | 1.99 mV | 2.00 mV |
| BP lowest, BN highest (trim, extracted DAC) | −56 mV, 1.873 V | −38 mV, 1.449 V | −67 mV, 2.036 V |

The bias's settling is read against PB's value before the 1.80 V hold, so the kick of the first firings sets its figure. Before the first firing, PB was within 2 mV of its value at 70 µs from 23.6 µs after EN at tt (monitor at tt, signoff sim at commit 5709890, schematic and extracted).

## Model

The real-number model in model/ is the analog core in SystemVerilog, run in Icarus with the calibration RTL unchanged. Each rising clock edge it sets X to VDD·k plus the trim shift (code times the LSB of the active array at the present VDD, less or plus the half step in the magnitude cycles), and DEC to whether X − INN lies below the comparator's threshold. INN is VREF, with its noise drawn per decision. The trip point then follows (VREF + Vos − shift)·C_X/C_A.

Its parameters come from the model bench (tools/model.tcl) at the same corner. The bench runs benches/model_blocks.sp, which is the monitor deck's macro with the logic replaced by fixed codes and a search of X, so a mismatch sample holds the same devices as in the monitor deck. It reads VREF, k, both arrays' full-scale steps, each bit's own step, the half steps, and the threshold of X − INN in calibration at the wake supply and in normal mode at 1.62 V. The threshold moves linearly with VDD between those two points. The bits are stepped one at a time because bit 0's unit moves X about 15% more than a 31st of the full scale (Design failures, Model and logic). The reference noise is the closed form of tools/noise.tcl on the operating point that the refnoise deck writes, with that deck's own .noise figure printed beside it. The model's wake and ramp follow the monitor deck's supply plan, and trip_err_mv is the distance to the monitor deck's trip on transistors in the same run, with the noise off. The row model_agreement_wake_1v95 repeats this at tt on mismatch seeds 1 and 2 woken at 1.95 V, where seed 2 has a raw offset of −4.9 mV and the code is not zero.

The model bench read these figures in the CI run of the Results section (schematic of ref3t, phasegen, scdiv and the comparator's bias, with the comparator, latch and DAC extracted). Each run took 529 s to 914 s, block deck and monitor deck side by side, one ngspice thread each, among the other runs of CI. The model runs the calibration RTL unchanged, so its last two bits are also the majority of three firings, and it can add the comparator's noise to each firing (0 for the comparison).

| Case | Model trip | Transistor trip | trip_err_mv | Code |
|---|---|---|---|---|
| tt | 1.6105 V | 1.6095 V | 1 | −1 |
| ss_cold | 1.5965 V | 1.5975 V | 1 | −1 |
| ff_hot | 1.6025 V | 1.6035 V | 1 | −2 |
| tt, 1.95 V wake, seed 1 | no value | | | |
| tt, 1.95 V wake, seed 2 | 1.6285 V | 1.6275 V | 1 | −2 |

On seed 1 the block deck's search of X in calibration saw DEC set and cleared at the same X − INN (−11.032 mV), and tools/model.tcl refuses such an unbracketed threshold, so the run gave no value (signoff/pending).

A thousand draws of the model at tt (`make model` at commit 626c00f, runs/model/tt, on the circuit before this comparator and not rerun) took 1.6 s against 230 s for the one monitor run beside them. Their sigma of 22.1 mV is above the 12.3 mV of the 30 transistor samples, because the residual column of runs/spread counts the systematic part of the comparator's supply dependence, which the draws then add as an offset that the search cannot see. One draw did not trip on the ramp and flagged only at the 1.40 V hold, which sets the table's lowest trip of 1.4000 V; the histogram in the same file and doc/plots/model_distribution_tt.png show the draws between 1.50 V and 1.75 V.

## Sign-off

The project is judged by `signoff`, the sign-off command installed on the chip machine (`signoff help`). It is a tool the project needs and is not part of this repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Using it

| Command | What it does |
|---|---|
| `make` | compiles the logic for the co-simulation and synthesises it to sky130_fd_sc_hd gates in build/ |
| `make tt` | runs the whole monitor once at tt and 27 °C (`signoff sim signoff/atimon.toml monitor --corner tt`, no mismatch samples) |
| `make layout` | draws the comparator, its latch and the trim DAC in Magic from the kit's generators into build/gds/ |
| `make test` | CI's tests: lint, the logic testbench, the measurement tests, the layouts, then `signoff run` on every configuration in signoff/ |
| `make refsweep` | sweeps the reference over ss, tt and ff at 0, 27 and 85 °C into runs/refsweep/ |
| `make corners` | runs the whole monitor at ss_cold (1.4 V) and ff_hot (1.95 V), each at 0 °C and 85 °C, four runs at a time (`CORNERS=` and `TEMPS=` narrow it) |
| `make crossings` | runs the decision, trim and refstart benches at the seven crossings of signoff/crossings.toml, and the whole monitor at four of them, into runs/crossings/ |
| `make spread` | runs the whole monitor on 30 mismatch samples at tt, ss_cold and ff_hot at reltol = 1e-4, with each block's own mismatch runs, into runs/spread/ (`SPREAD_SAMPLES=` and `OFFSET_SAMPLES=` change the counts), then the nominal trips, the 1.95 V wake at ss_cold on ten samples and the trip crossings, and writes the trip bound of tools/bound.tcl to runs/spread/bound.md |
| `make model` | runs the model bench at one corner (`CORNER=`, default tt) and 1000 draws of the model from the block spreads of runs/spread at that corner into runs/model/CORNER/ (`MODEL_DRAWS=` changes the count) |
| `make area` | prints each block's device areas and estimates the drawn area of the blocks not yet drawn from margins fitted on the three drawn ones (tools/area.tcl) |
| `make kitcells` | rewrites signoff/include/kitcells.toml, the kit cells that are simulated from their layouts |
| `make slice` | times ten cycles of the whole circuit with the logic as gates |
| `make noise CORNER=ss` | runs .noise of the reference at one corner on the schematic and compares each run with the closed form (CORNER is tt by default, ss and ff stand for ss_cold and ff_hot, and those names are accepted too) |
| `tclsh tools/noise.tcl OPFILE` | the reference's closed-form thermal and flicker noise, integrated over its dominant pole, from the operating point that the refnoise bench writes to refnoise.op in its run folder |
| `tclsh tools/logic.tcl` | runs the reset test and the self-checking bench of the logic in Icarus, in build/logic |
| `tclsh tools/flow.tcl` | takes the logic through the OpenROAD flow in build/flow and prints its violations and slacks |
| `make plots` | redraws the datasheet curves from runs/refsweep, runs/model, the last tt monitor run and the last `signoff run` (`MONITOR_CSV=` and `VALUES_CSV=` point elsewhere), and the layout plots from build/gds |

`.ci/run` installs what is missing, builds from source and runs `make test`. It needs ngspice 45, Icarus Verilog 13, Yosys with read_slang, Verilator, Magic, Netgen, KLayout, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, tclsh with tcllib, the sky130A PDK in `$PDK_ROOT`, and `signoff`. `make plots` also needs ImageMagick and the klayout Python module in `$PYTHON_EXE`.

## Run times

Times on this machine, one ngspice thread each. The run times are the wall-clock times of each run inside the CI run of the Results section, taken from its run folders, with up to eleven runs at a time on the 8 cores, so they are longer than each run's CPU time.

| Run | Time |
|---|---|
| one monitor run (about 220 clock cycles, logic in Icarus, 5 mV per clock down to 1.70 V, then 1 mV per clock) | 544 s to 1026 s |
| one offset run (92 µs from a settled reference, logic and the bench's searcher in Icarus, reltol = 1e-4 from 15 µs on) | 399 s to 630 s |
| one model bench run (block deck and monitor deck side by side) | 529 s to 914 s |
| the power run (132 µs, logic as gates, kit cells from their layouts) | 1559 s |
| the powerup run (108 µs from a supply ramp, logic in Icarus) | 323 s |
| one biasstart run (five supply ramps of the bias and the comparator) | 10 s to 15 s |
| the three small configurations, beside the whole macro | strongarm, trimdac and crossings each end within 16 minutes of the start of CI |
| the whole CI (`.ci/run` on a fresh clone, 8 cores) | 4614 s, 34,647 s of user CPU |

The whole CI is over its aims of 1800 s and 11,000 s of user CPU, which stands in signoff/pending. The CI run of commit 9477682 took 2122 s and 15,613 s on the same benches but the power-up ones. This machine ran each simulation about twice as long: one offset run at tt took 410 s to 418 s for the circuit of commit f5e7cc1 and 388 s to 406 s for that of commit ceef640, run side by side here, against 189 s to 226 s inside the earlier CI. The offset bench starts from a settled reference with a twelve-cycle wait (16% fewer time points), READY and FLAG are read without kit buffers, and the divider's planted fault runs on the ratio bench instead of the model bench, but the new comparator made every whole-macro run slower.

## Logic

The calibration logic (rtl/atimon_cal.sv) is checked in three ways. tests/logic/atimon_cal_tb.sv runs the search against an ideal comparator, on the RTL and on the synthesised gates. The reset test, tests/logic/atimon_cal_reset_tb.sv, clocks the RTL through a model of the clock gate and resets it 25 times, by EN and by PD, at every stage of a wake (synchroniser, wait, sign cycle, magnitude cycles with the repeated firings of bits 1 and 0, and normal mode) with seeded random decisions. It counts the output bits that are unknown an eighth of a period after each edge of the bench clock. The self-checking bench around the model, tests/logic/atimon_model_tb.sv, runs the RTL against the real-number model through codes of both signs, offsets just inside and just outside the trim span, saturation at the end codes, READY and FLAG sequencing, EN low or PD high in the middle of a search, and decisions flipped one firing at a time, as noise would flip them: one flipped firing of bit 1 or bit 0 must leave the code alone, two of bit 0's three must move it by one step, and a flip of bit 2's single firing must move it. It counts wrong results. Without the majority of three in the RTL the same bench counts 29 failures. The command bench `logic` runs both in Icarus and prints unknown_outputs and failures.

The command bench `flow` takes the logic through the kit's stock OpenROAD flow on sky130hd (flow/config.mk and flow/constraint.sdc) and then times the routed block with its OpenRCX parasitics at ss_100C_1v40 and at ff_n40C_1v95, one corner at a time, with a 5% derate on every delay. Its violations are the sum of the detailed router's check, the antenna check, the flow's KLayout DRC, and the slew and load limits at both corners. The flow's `make lvs` is not used because it fails as installed.

| Figure | Value |
|---|---|
| violations | 0 |
| setup slack at ss_100C_1v40 | 396.413 ns |
| hold slack at ss_100C_1v40 | 0.363 ns |
| setup slack at ff_n40C_1v95 | 399.165 ns |
| hold slack at ff_n40C_1v95 | 0.180 ns |
| standard-cell area | 1700 µm², 50% of a 60 µm core in an 80 µm die |
| unknown output bits after reset | 0 |

The flow figures are from the CI run of the Results section, on the routed layout with extracted parasitics. The majority of three added registers for the votes, and the cell area grew from 1436 µm² to 1700 µm². The reset count and the self-checking bench's failures (0) are from the same CI run, in Icarus on the RTL and, for the self-checking bench, the model. The reset test's own check that it counts unknown bits (tests/logic_test.tcl) drives DEC unknown and expects 396 unknown samples, which the instrumented testbench split into 95 of TRIM[5] and 21 of FLAG after the EN resets, 146 and 52 after the PD resets, and 51 and 31 after the last release.

## Departures from the plan

- M3 of the reference is the kit's native nfet_03v3_nvt. The specification asks for nfet_01v8 and nfet_01v8_lvt, but an nfet_01v8_lvt of 400 µm with its gate on its source passed only 23 pA at ss and 0 °C and 1.0 nA at tt in refstart (schematic, a run made while building; Design failures, Reference), so start-up could not reach 8 nA at ss and 0 °C. This stands in signoff/pending.
- The trim DAC takes HALF from the logic in place of CAL, because the half-LSB plate must stay still in the sign cycle, which is a calibration cycle.
- The offset bench steps X through one unit capacitor instead of ramping the comparator's reference input. A switch between C_H and the comparator isolated INN during the kick and made the comparator read INN tens of millivolts high (the first form of the offset bench, schematic, runs made while building; Design failures, Comparator and latch), so INN keeps its own hold capacitor and X is moved instead.
- The offset bench holds the divider's CAL high past READY through an OR with the logic's CAL in the digital domain of the co-simulation, so that after the search it can read the comparator's threshold at 1.62 V in the calibration connection and then in the normal connection.
- C_A's plate rests at VDD in calibration instead of VSS, and steps from VSS to VDD only in normal mode. With the plate on VSS in calibration the two connections' thresholds differed by 0.41 mV at tt (Design failures, Divider, trim DAC and phases).
- The reference draws about 481 nA at tt instead of the 0.1 µA of the plan's current budget, because M3 must carry 28.8 nA at fs, 1.4 V and 0 °C to settle the wait load, with C_X and C_H grown to about 1.8 pF each, in 43.5 µs (Design failures, Holding the calibration from wake to trip).
- The comparator's bias (cells/cmpbias.spice) is a leaf cell that is not drawn. The comparator's own configuration lists drawn cells only, so its benches read the bias in from its schematic, and the trim DAC's bench reads in the reference, phases, divider and bias the same way.
- The offset bench starts from an operating point with PD low, so the reference and the bias are settled, and its logic waits 12 cycles instead of 72. The monitor judges the start-up from a real wake.
- The comparator's offset drift between the wake supply and 1.62 V is a printed figure of cmpoffset, not a CI row, because ten samples at three corners would cost more CPU than CI has; residual_offset holds its effect on every sample.
- The loop decks break the solver step at each clock edge and in the window where PH_CMP rises (Design failures, Comparator and latch). The settings are in benches/loop_solver.spice, which each loop deck includes.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | one block per file in SPICE (unit capacitor instances typed out by tools/units.tcl), the comparator's bias in cells/cmpbias.spice, and the top level cells/atimon.spice |
| layout/ | one Magic script per drawn cell: strongarm, srlatch and trimdac |
| rtl/ | the calibration logic |
| model/ | the real-number model of the analog core in SystemVerilog |
| flow/ | the OpenROAD flow's configuration and constraints, and the openroad scripts that time and check its result |
| benches/ | ngspice decks, one per transistor row, the solver settings that the loop decks include, and the co-simulation pins |
| tools/ | synthesis, gate netlist, measurement, sweep and table scripts in Tcl, and the layout plotter in Python (the klayout module has no Tcl binding) |
| tests/ | the logic testbenches, the reset test, measurement tests, their cases and the planted faults |
| runs/ | recorded sweeps and attempts with the run that made them (refsweep, crossings, spread, residual, startup, biasstart, noise, model, power, ratio, trim) |
| doc/ | datasheet, design review, design failures, plots |
| signoff/ | configurations (the whole macro, the two drawn blocks, the crossings), the locked limits, the shared cell lists and the pending list |
