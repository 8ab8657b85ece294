# atimon

atimon is a duty-cycled brown-out monitor hard macro for the always-on domain on SKY130. It runs from the supply that it watches and raises FLAG while VDD is below 1.62 V. Once per cycle of the 1 MHz bench clock a switched-capacitor divider samples VDD onto node X, and a PMOS-input StrongARM comparator decides whether X is below VREF, the output of a three-transistor subthreshold reference. A 6-bit capacitive trim DAC shifts X to cancel the comparator offset, and the trim code is found by a successive-approximation search each time the macro wakes.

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

All figures are from the CI run of commit 144fe05 (`.ci/run` on a fresh clone, 2026-12-26, with an empty HOME, rc 0), read from the logs that `signoff run` keeps of each bench at each corner. The comparator, its latch and the trim DAC are simulated from their extracted layouts (capacitance only), and the reference, divider and phase generator from their schematics with estimated wire loads. The view column says which view a row's own block was in. That run ended SIGNOFF OPEN for signoff/atimon.toml, with residual_offset missed and on the pending list, and SIGNOFF PASS for signoff/strongarm.toml, signoff/trimdac.toml and signoff/crossings.toml. Its three planted faults in the whole macro and the one in the trim DAC's layout were each caught. The CI run of commit d4f4597, after changes to documents and to where two project rows are written, gave the same figures and verdicts in 2062 s.

| Row | Limit | View | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| function_typical, wrong decisions | 0 | schematic and extracted | 0 | | |
| function_corners, wrong decisions (0 °C and 85 °C) | 0 | schematic and extracted | 0, 0 | 0, 0 | 0, 0 |
| trip_point (27 °C; 0 °C and 85 °C) | 1.539 V to 1.701 V | schematic and extracted | 1.6185 V; 1.6165 V, 1.6175 V | 1.5985 V, 1.6205 V | 1.6295 V, 1.6425 V |
| trip spread, 8 mismatch samples at tt (stretch goal 1.5795 V to 1.6605 V at 3σ, missed) | | schematic and extracted | σ 16.0 mV, 3σ 1.5636 V to 1.6599 V | | |
| trip spread, 30 mismatch samples at reltol = 1e-4 (`make spread` at commit 52e0139, not CI) | | schematic and extracted | σ 12.3 mV (9.8 mV to 16.5 mV at 95%), mean 1.6121 V | σ 15.4 mV, mean 1.5927 V | σ 13.3 mV, mean 1.6306 V |
| startup (0 °C and 85 °C) | 100 µs | schematic and extracted | 80.8 µs | 80.8 µs | 80.8 µs |
| residual_offset, 10 mismatch samples (missed, pending) | 2 mV | extracted comparator and DAC | 2.790 mV worst, 2 of 10 over | 2.869 mV worst, 2 of 10 over | 3.729 mV worst, 4 of 10 over |
| raw_offset, 10 mismatch samples (reported) | | extracted comparator | −2.70 mV to 3.59 mV, σ 2.06 mV | −1.27 mV to 5.48 mV, σ 2.17 mV | −4.76 mV to 1.17 mV, σ 2.22 mV |
| trim_span | 60 mV | extracted DAC | 75.7 mV | 75.4 mV | 75.8 mV |
| decision_time (0 °C, 85 °C) | 10 ns | extracted comparator and latch | 2.73 ns, 2.80 ns | 8.96 ns, 6.27 ns | 2.01 ns, 2.12 ns |
| reference_noise (0 °C, 85 °C), over the whole band of the pole | 150 µV | schematic | 68.4 µV, 77.3 µV | 65.5 µV, 72.4 µV | 71.6 µV, 83.9 µV |
| reference_startup | 90 µs | schematic | 2.79 µs | 19.1 µs | 0.45 µs |
| supply_current | 3 µA | schematic and extracted, kit cells from their layouts | 2.40 µA | | |
| powerdown_current | 50 nA | schematic and extracted, kit cells from their layouts | 20.1 nA | | |
| ramp_start_clear (project's row; 0 °C and 85 °C) | 0 | schematic and extracted | 0, 0 | 0, 0 | 0, 0 |
| ready_flag_valid (project's row; 0 °C and 85 °C) | 0 | schematic and extracted | 0, 0 | 0, 0 | 0, 0 |
| mode_gap, 10 samples (project's row) | ±0.2 mV | schematic and extracted | −0.092 mV to 0.036 mV | −0.061 mV to 0.044 mV | −0.113 mV to −0.025 mV |
| vref_hold, 10 samples (project's row) | ±0.2 mV | schematic and extracted | −0.048 mV to −0.041 mV | −0.045 mV to −0.022 mV | −0.002 mV |
| dpdn_floor (project's row; 0 °C and 85 °C) | −0.2 V or more | extracted comparator | −0.105 V, −0.135 V | −0.051 V, −0.077 V | −0.127 V, −0.158 V |
| model_agreement | 5 mV | model against schematic and extracted | 0 mV | 0 mV | 0 mV |
| model_agreement_wake_1v95, seeds 1 and 2 (project's row) | 5 mV | model against schematic and extracted | 1 mV, 0 mV | | |
| model_trip_typical (project's row) | 1.539 V to 1.701 V | model | 1.6185 V | | |
| logic_bench, logic_reset | 0, 0 | RTL and model in Icarus | 0, 0 | | |
| flow_violations | 0 | routed logic | 0 | | |
| setup and hold slack, ss_100C_1v40 and ff_n40C_1v95 with a 5% derate | 0 ns or more | routed logic, OpenRCX parasitics | 396.42 ns and 0.394 ns, 399.17 ns and 0.179 ns | | |

The project's rows keep cases of the design review: ramp_start_clear and ready_flag_valid (R2-1, R2-2), mode_gap (R3-1), vref_hold (R3-2) and dpdn_floor (R3-6), and the model's own cases (model_agreement_wake_1v95, model_trip_typical). signoff/crossings.toml keeps the slowest start-up, at fs, 1.4 V and 0 °C with res and cap high, where the same CI run read 47.5 µs of reference start-up and 80.8 µs of start-up (R3-12).

The drawn blocks alone, in the same CI run:

| Configuration | Row | Limit | tt (0 °C, 85 °C) | ss_cold | ff_hot | Area |
|---|---|---|---|---|---|---|
| signoff/strongarm.toml | decision_time | 10 ns | 2.73 ns, 2.80 ns | 8.96 ns, 6.27 ns | 2.01 ns, 2.12 ns | strongarm 1389 µm², srlatch 248 µm² |
| signoff/trimdac.toml | trim_span | 60 mV | 71.4 mV, 71.2 mV | 71.8 mV, 71.7 mV | 70.9 mV, 70.7 mV | trimdac 10717 µm² |

The trim DAC's own configuration drives it from kit buffers with the divider's calibration load (75 C_B units, C_A's plate held at VDD) and the comparator's gate as kit devices (benches/trim_block.sp). Its planted layout fault (a missing via on one bit's route) was caught by LVS.

Other figures from the same run:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| N_WAIT (monitor) | 72 | 72 | 72 |
| VREF (refstart) | 143.8 mV | 142.2 mV | 142.3 mV |
| Reference current (refstart) | 306 nA | 47.9 nA | 2.41 µA |
| LSB at 1.4 V (trim, extracted DAC) | 2.44 mV | 2.43 mV | 2.45 mV |
| BP lowest, BN highest (trim, extracted DAC) | −62 mV, 1.897 V | −45 mV, 1.470 V | −79 mV, 2.072 V |

## Model

The real-number model in model/ is the analog core in SystemVerilog, run in Icarus with the calibration RTL unchanged. Each rising clock edge it sets X to VDD·k plus the trim shift (code times the LSB of the active array at the present VDD, less or plus the half step in the magnitude cycles), and DEC to whether X − INN lies below the comparator's threshold. INN is VREF, with its noise drawn per decision. The trip point then follows (VREF + Vos − shift)·C_X/C_A.

Its parameters come from the model bench (tools/model.tcl) at the same corner. The bench runs benches/model_blocks.sp, which is the monitor deck's macro with the logic replaced by fixed codes and a search of X, so a mismatch sample holds the same devices as in the monitor deck. It reads VREF, k, both arrays' full-scale steps, each bit's own step, the half steps, and the threshold of X − INN in calibration at the wake supply and in normal mode at 1.62 V. The threshold moves linearly with VDD between those two points. The bits are stepped one at a time because bit 0's unit moves X about 15% more than a 31st of the full scale (Design failures, Model and logic). The reference noise is the closed form of tools/noise.tcl on the operating point that the refnoise deck writes, with that deck's own .noise figure printed beside it. The model's wake and ramp follow the monitor deck's supply plan, and trip_err_mv is the distance to the monitor deck's trip on transistors in the same run, with the noise off. The row model_agreement_wake_1v95 repeats this at tt on mismatch seeds 1 and 2 woken at 1.95 V, where seed 2 has a raw offset of +3.9 mV and the code is not zero.

The model bench read these figures in the CI run of commit 144fe05 (schematic of ref3t, phasegen and scdiv with the comparator, latch and DAC extracted). There each run took 260 s to 290 s of block deck and 350 s to 460 s of monitor deck, the two side by side, one ngspice thread each, among the other runs of CI.

| Case | Model trip | Transistor trip | trip_err_mv | Code | Raw offset | Bit 0 step, positive and negative |
|---|---|---|---|---|---|---|
| tt | 1.6185 V | 1.6185 V | 0 | 0 | −0.057 mV | 3.12 mV, 3.27 mV |
| ss_cold | 1.5985 V | 1.5985 V | 0 | 0 | 0.616 mV | 3.06 mV, 3.19 mV |
| ff_hot | 1.6425 V | 1.6425 V | 0 | −1 | −3.237 mV | 3.18 mV, 3.37 mV |
| tt, 1.95 V wake, seed 1 | 1.6325 V | 1.6335 V | 1 | 0 | 0.057 mV | 3.12 mV, 3.26 mV |
| tt, 1.95 V wake, seed 2 | 1.6145 V | 1.6145 V | 0 | +1 | 3.939 mV | 3.12 mV, 3.27 mV |

The bit steps are at 1.62 V, where a 31st of the full scale is 2.90 mV at tt. Before the bits were stepped one at a time, ff_hot read 6 mV (Design failures, Model and logic).

A thousand draws of the model at tt (`make model` at commit 626c00f, runs/model/tt) took 1.6 s against 230 s for the one monitor run beside them. Their sigma of 22.1 mV is above the 12.3 mV of the 30 transistor samples, because the residual column of runs/spread counts the systematic part of the comparator's supply dependence, which the draws then add as an offset that the search cannot see. One draw did not trip on the ramp and flagged only at the 1.40 V hold, which sets the table's lowest trip of 1.4000 V; the histogram in the same file and doc/plots/model_distribution_tt.png show the draws between 1.50 V and 1.75 V.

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
| `make spread` | runs the whole monitor on 30 mismatch samples at tt, ss_cold and ff_hot at reltol = 1e-4, with each block's own mismatch runs, into runs/spread/ (`SPREAD_SAMPLES=` and `OFFSET_SAMPLES=` change the counts) |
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
| one monitor run (about 200 clock cycles, logic in Icarus, 5 mV per clock down to 1.70 V, then 1 mV per clock) | 206 s to 309 s |
| one offset run (148 µs, logic and the bench's searcher in Icarus, reltol = 1e-4 from 75 µs on) | 168 s to 312 s |
| one model bench run (block deck and monitor deck side by side) | 347 s to 458 s |
| the power run (128 µs, logic as gates, kit cells from their layouts) | 1005 s |
| the flow bench (OpenROAD flow of the logic on two cores) | 124 s |
| the planted faults of the whole macro, after its rows | 154 s |
| the three small configurations, beside the whole macro | strongarm, trimdac and crossings each end within 5 minutes |
| the whole CI (`.ci/run` on a fresh clone, 8 cores) | 2050 s |

The whole CI is still over its 30 minute aim, which stands in signoff/pending. The offset bench now finds each threshold with a successive-approximation search of 13 firings instead of a ramp of 48, which took the summed run time of its thirty runs from 10,200 s (CI run of commit f52b250) to 6,170 s, but the model bench (five runs, each of a block deck and a monitor deck), the flow and the three planted faults of the whole macro came in beside it. The whole macro's rows hold about 16,000 s of single-thread runs, so the 8 cores set about 2,000 s, and its faults run after them.

## Logic

The calibration logic (rtl/atimon_cal.sv) is checked in three ways. tests/logic/atimon_cal_tb.sv runs the search against an ideal comparator, on the RTL and on the synthesised gates. The reset test, tests/logic/atimon_cal_reset_tb.sv, clocks the RTL through a model of the clock gate and resets it 25 times, by EN and by PD, at every stage of a wake (synchroniser, wait, sign and magnitude cycles, READY and normal mode) with seeded random decisions. It counts the output bits that are unknown an eighth of a period after each edge of the bench clock. The self-checking bench around the model, tests/logic/atimon_model_tb.sv, runs the RTL against the real-number model through codes of both signs, offsets just inside and just outside the trim span, saturation at the end codes, READY and FLAG sequencing, and EN low or PD high in the middle of a search, and counts wrong results. The command bench `logic` runs both in Icarus and prints unknown_outputs and failures.

The command bench `flow` takes the logic through the kit's stock OpenROAD flow on sky130hd (flow/config.mk and flow/constraint.sdc) and then times the routed block with its OpenRCX parasitics at ss_100C_1v40 and at ff_n40C_1v95, one corner at a time, with a 5% derate on every delay. Its violations are the sum of the detailed router's check, the antenna check, the flow's KLayout DRC, and the slew and load limits at both corners. The flow's `make lvs` is not used because it fails as installed.

| Figure | Value |
|---|---|
| violations | 0 |
| setup slack at ss_100C_1v40 | 396.423 ns |
| hold slack at ss_100C_1v40 | 0.394 ns |
| setup slack at ff_n40C_1v95 | 399.168 ns |
| hold slack at ff_n40C_1v95 | 0.179 ns |
| standard-cell area | 1436 µm², 42% of a 60 µm core in an 80 µm die |
| unknown output bits after reset | 0 |

The flow figures are from the CI run of commit 144fe05, on the routed layout with extracted parasitics, and equal those of `signoff sim signoff/atimon.toml flow --corner tt` at commit 15b70e7, which took 58 s on two cores. The reset count and the self-checking bench's failures (0) are from the same CI run, in Icarus on the RTL and, for the self-checking bench, the model. A run of tools/logic.tcl by hand at commit 15b70e7 sampled the outputs 3578 times after the 25 resets and found no unknown bit.

## Departures from the plan

- M3 of the reference is the kit's native nfet_03v3_nvt. The specification asks for nfet_01v8 and nfet_01v8_lvt, but an nfet_01v8_lvt of 400 µm with its gate on its source passed only 23 pA at ss and 0 °C and 1.0 nA at tt in refstart (schematic, a run made while building; Design failures, Reference), so start-up could not reach 8 nA at ss and 0 °C. This stands in signoff/pending.
- The trim DAC takes HALF from the logic in place of CAL, because the half-LSB plate must stay still in the sign cycle, which is a calibration cycle.
- The offset bench steps X through one unit capacitor instead of ramping the comparator's reference input. A switch between C_H and the comparator isolated INN during the kick and made the comparator read INN tens of millivolts high (the first form of the offset bench, schematic, runs made while building; Design failures, Comparator and latch), so INN keeps its own hold capacitor and X is moved instead.
- The offset bench holds the divider's CAL high past READY through an OR with the logic's CAL in the digital domain of the co-simulation, so that after the search it can read the comparator's threshold at 1.62 V in the calibration connection and then in the normal connection.
- C_A's plate rests at VDD in calibration instead of VSS, and steps from VSS to VDD only in normal mode. With the plate on VSS in calibration the two connections' thresholds differed by 0.41 mV at tt (Design failures, Divider, trim DAC and phases).
- The reference draws about 306 nA at tt instead of the 0.1 µA of the plan's current budget, because M3 must carry 18 nA at fs, 1.4 V and 0 °C to settle the wait load in 47 µs (Design failures, Closing corners and mismatch).
- The loop decks break the solver step at each clock edge and in the window where PH_CMP rises (Design failures, Comparator and latch). The settings are in benches/loop_solver.spice, which each loop deck includes.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | one block per file, hand-written SPICE (unit capacitor instances typed out by tools/units.tcl), and the top level cells/atimon.spice |
| layout/ | one Magic script per drawn cell: strongarm, srlatch and trimdac |
| rtl/ | the calibration logic |
| model/ | the real-number model of the analog core in SystemVerilog |
| flow/ | the OpenROAD flow's configuration and constraints, and the openroad scripts that time and check its result |
| benches/ | ngspice decks, one per transistor row, the solver settings that the loop decks include, and the co-simulation pins |
| tools/ | synthesis, gate netlist, measurement, sweep and table scripts in Tcl, and the layout plotter in Python (the klayout module has no Tcl binding) |
| tests/ | the logic testbenches, the reset test, measurement tests, their cases and the planted faults |
| runs/ | recorded sweeps and attempts with the run that made them (refsweep, crossings, spread, residual, startup, noise, model, power) |
| doc/ | datasheet, design review, design failures, plots |
| signoff/ | configurations (the whole macro, the two drawn blocks, the crossings), the locked limits, the shared cell lists and the pending list |
