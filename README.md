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

All figures are from the CI run of commit 32dd7b1 (`.ci/run` on a fresh clone, 2026-12-25, with an empty HOME), read from the logs that `signoff run signoff/atimon.toml` keeps of each bench at each corner, on the schematic with estimated wire loads. Nothing is drawn or extracted yet. That run met all eleven transistor rows of the table below and ended SIGNOFF OPEN; the eight rows that it failed are the model, logic-bench, reset and flow rows, which are not built yet and are on the pending list.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function_typical, wrong decisions | 0 | 0 | | |
| function_corners, wrong decisions (0 °C and 85 °C) | 0 | 0, 0 | 0, 0 | 0, 0 |
| trip_point (27 °C; 0 °C and 85 °C) | 1.539 V to 1.701 V | 1.6165 V; 1.6185 V, 1.6035 V | 1.5735 V, 1.5775 V | 1.6165 V, 1.6185 V |
| trip spread, 8 mismatch samples at tt (stretch goal 1.5795 V to 1.6605 V at 3σ; missed, pending) | | σ 24.0 mV, 3σ 1.533 V to 1.677 V | | |
| startup | 100 µs | 84.8 µs | 84.8 µs | 84.8 µs |
| residual_offset, 10 mismatch samples | 2 mV | 1.214 mV at worst | 1.224 mV at worst | 1.445 mV at worst |
| raw_offset, 10 mismatch samples (reported) | | −20.4 mV to 5.5 mV, σ 7.5 mV | −8.5 mV to 5.0 mV, σ 4.1 mV | −45.5 mV to 11.9 mV, σ 17 mV |
| trim_span | 60 mV | 68.9 mV | 69.4 mV | 68.1 mV |
| decision_time | 10 ns | 1.44 ns | 5.07 ns | 1.31 ns |
| reference_noise (0 °C, 85 °C) | 150 µV | 64.2 µV, 73.0 µV | 60.2 µV, 67.7 µV | 69.2 µV, 77.4 µV |
| reference_startup | 90 µs | 7.19 µs | 49.4 µs | 0.88 µs |
| supply_current | 3 µA | 1.36 µA | | |
| powerdown_current | 50 nA | 12.0 nA | | |
| ramp_start_clear, FLAG set where the ramp starts at 1.75 V (project's row; 0 °C and 85 °C) | 0 | 0, 0 | 0, 0 | 0, 0 |
| ready_flag_valid, wrong FLAG on the edge that raises READY (project's row; 0 °C and 85 °C) | 0 | 0, 0 | 0, 0 | 0, 0 |

The project's two rows keep two cases of the second design review (R2-1 and R2-2 in the design review): a FLAG already set where the ramp starts, and a FLAG that is not yet valid when READY rises, which the ss_cold runs test with their wake at 1.40 V. They were added after the CI run above: their figures in the table are the monitor script of this tree run on that CI run's monitor tables (schematic), and the CI run of commit 5b76519 judged both rows met on its own runs, with 0 at every corner and temperature.

The figures that the design review asked to see, from the same run:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| N_WAIT (monitor) | 76 | 76 | 76 |
| VREF at the end of the search minus its settled value (monitor) | −0.13 mV | −0.08 mV | 0.00 mV |
| VREF at each firing in the 1.80 V hold minus its settled value, worst (monitor) | −0.90 mV | 1.40 mV | −0.74 mV |
| LSB at 1.4 V (trim) | 2.22 mV | 2.24 mV | 2.20 mV |
| BP lowest and highest (trim) | −11 mV, 1.503 V | −11 mV, 1.171 V | −9 mV, 1.625 V |
| BN lowest and highest (trim) | 0.229 V, 1.829 V | 0.201 V, 1.421 V | 0.231 V, 1.970 V |
| VREF (refstart) | 142.9 mV | 140.6 mV | 142.2 mV |


Rows that are not met, and parts of the specification that are not built yet, are listed with their reasons in `signoff/pending`, which CI prints.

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
| `make kitcells` | rewrites signoff/include/kitcells.toml, the kit cells that are simulated from their layouts |
| `make slice` | times ten cycles of the whole circuit with the logic as gates |
| `make plots` | redraws the datasheet curves from runs/refsweep and the last tt monitor run, and the layout plots from build/gds |

`.ci/run` installs what is missing, builds from source and runs `make test`. It needs ngspice 45, Icarus Verilog 13, Yosys with read_slang, Verilator, Magic, Netgen, KLayout, tclsh with tcllib, the sky130A PDK in `$PDK_ROOT`, and `signoff`. `make plots` also needs ImageMagick and the klayout Python module in `$PYTHON_EXE`.

## Run times

Times on this machine, one ngspice thread each. `make slice` and `make tt` were timed alone with `/usr/bin/time` on 2026-12-25, on a clone of commit 32dd7b1 right after its CI run, and their CPU time is given. The monitor, offset, power and block-bench times are the wall-clock times of each run inside the CI run of the Results section, taken from its run folders, with eight runs at a time on the 8 cores, so they are close to each run's CPU time but not the same thing.

| Run | Time |
|---|---|
| ten-cycle slice of the whole circuit with the logic as gates (`make slice`, the first ten cycles after wake) | 47 s of CPU |
| one monitor run (about 270 clock cycles, logic in Icarus) | 204 s wall at ff_hot, 207 s at tt, 240 s at ss_cold, 188 s to 270 s over all 17 runs of CI; 204 s of CPU in `make tt` |
| one offset run (152 clock cycles, logic in Icarus, reltol=1e-4) | 157 s to 170 s wall |
| the power run (210 clock cycles, logic as gates) | 1234 s wall |
| each block bench (trim, decision, refstart, refnoise) | 12 s wall at the most |
| the whole CI (`.ci/run` on a fresh clone, 8 cores) | 2331 s wall clock; `signoff run` starts the power run about 18 minutes in and it runs alone for its last 20 minutes |

The power run is over the 5 minute budget that the plan sets for a whole-circuit run, because the 97 synthesised cells (build/synth.log) add about 1,270 transistors, counted from the kit's cell netlists, that ngspice evaluates at every time step. It is given 60 minutes in signoff/atimon.toml, and it keeps the whole CI at 39 minutes against the 30 minute aim.

Each time above is one reading and not a bound: in the runs made while building, the slice deck took from 47 s to 97 s of CPU from one run to the next, and one `make tt` took 320 s, over the 5 minute budget of a monitor run. The power run's miss and the monitor's spread are on the pending list.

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
| benches/ | ngspice decks, one per transistor row, the solver settings that the loop decks include, and the co-simulation pins |
| tools/ | synthesis, gate netlist, measurement, sweep and table scripts in Tcl, and the layout plotter in Python (the klayout module has no Tcl binding) |
| tests/ | the logic testbench, measurement tests and their generated cases |
| runs/ | recorded sweeps with the run that made them |
| doc/ | datasheet, design review, design failures, plots |
| signoff/ | configurations (the whole macro, the two drawn blocks, the crossings), the locked limits, the shared cell lists and the pending list |
