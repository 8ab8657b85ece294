atimon datasheet
================

atimon watches the supply that it runs from and raises FLAG while VDD is below its trip point of 1.62 V. It samples VDD once per cycle of a 1 MHz clock and calibrates its own comparator offset each time it wakes. The comparator, its output latch and the trim DAC are drawn and simulated from their extracted layouts, and the other blocks from their schematics with estimated wire loads. Each figure below names the run that made it and its view: model, schematic or extracted. A real-number model of the analog core runs the calibration logic in Icarus and agrees with the transistors on the trip point.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD
     - supply
     - monitored rail and supply, 1.4 V to 1.95 V
   * - VSS
     - supply
     - ground
   * - CLK
     - input
     - 1 MHz sample clock, gated inside the macro
   * - EN
     - input
     - high to run, low resets the logic. Hold EN low, or PD high, while VDD comes up, because only EN low or PD high resets the logic.
   * - PD
     - input
     - high for power-down; switches the reference off and resets the logic
   * - FLAG
     - output
     - high while VDD is below the trip point, valid while READY is high
   * - READY
     - output
     - high once the offset is calibrated and FLAG holds a decision

Operation
---------

Each sample takes one clock period. While CLK is low the divider node X is reset and the hold capacitor on the comparator's reference input is connected to VREF. After the rising edge the divider capacitor steps from VSS to VDD, X settles, and the comparator fires after the settling delay of phasegen, 24.6 ns to 38.9 ns over the corners (schematic, from a deck of phasegen alone run while building, not committed). The latched decision is taken on the falling edge.

The comparator's tail is a 60/0.5 current source whose gate sits at PB, the output of a bias of the macro's own (cmpbias), and the clock switches it at its source. The pair's current therefore does not follow VDD between the wake and the trip, so the offset that the search trims at the wake supply is the offset at the trip. The bias stops in power-down. It starts from a supply ramp with PD held low as well as from PD falling.

Wake-up takes 85 clock cycles from EN rising with PD low:

.. list-table::
   :header-rows: 1

   * - Cycles
     - Step
   * - 2
     - reset synchroniser
   * - 72
     - wait with X and INN on VREF while the reference and the comparator's bias settle (N_WAIT; the reference's slowest settling is 43.5 µs at fs, 1.4 V and 0 °C, refstart at commit 76aa19d, so the wait is 1.65 times that)
   * - 1
     - sign cycle at zero shift
   * - 9
     - magnitude cycles, MSB first; bits 4, 3 and 2 take one firing each, and bits 1 and 0 the majority of three, because the comparator's noise is about 0.2 mV to 0.27 mV rms (cmpnoise, an estimate)
   * - 1
     - first normal decision, loaded into FLAG on the same edge that raises READY

FLAG is valid from the edge that raises READY. The logic holds FLAG low and READY low while it is reset.

Figures
-------

Figures are from the CI run of commit ceef640 (2026-12-27), read from the log that ``signoff run`` keeps of each bench at each corner. The comparator, its latch and the trim DAC are extracted, and the other blocks are schematics with estimated wire loads, except where a row names another view.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss_cold
     - ff_hot
     - Run
   * - Trip point, falling ramp of 1 mV per clock below 1.70 V
     - 1.610 V (0 °C 1.614 V, 85 °C 1.621 V)
     - 1.598 V (85 °C 1.630 V)
     - 1.604 V (0 °C 1.590 V)
     - monitor
   * - Trip point spread under mismatch, 8 samples (the ±2.5% stretch goal is missed by 1.7 mV)
     - σ 11.4 mV, samples from 1.5965 V to 1.6275 V
     -
     -
     - monitor
   * - Wrong decisions outside 1.539 V to 1.701 V
     - 0
     - 0
     - 0
     - monitor
   * - Enable to READY with FLAG valid, VREF and the comparator's bias settled
     - 84.8 µs
     - 84.8 µs
     - 84.8 µs
     - monitor
   * - Calibration time (sign and magnitude cycles)
     - 10 µs
     - 10 µs
     - 10 µs
     - monitor
   * - Comparator offset before calibration, 10 samples, at 1.62 V
     - σ 2.94 mV
     - σ 2.97 mV
     - σ 3.23 mV
     - offset
   * - Comparator offset after calibration, worst of 10 samples, at 1.62 V
     - 1.28 mV
     - 1.26 mV
     - 1.52 mV
     - offset
   * - Comparator noise over one decision (an estimate from .noise)
     - 231 µV
     - 199 µV
     - 268 µV
     - cmpnoise
   * - Trim span at 1.4 V, smaller side
     - 61.8 mV
     - 61.6 mV
     - 62.0 mV
     - trim
   * - Comparator decision at 5 mV, latch loaded by the logic
     - 5.99 ns
     - 9.33 ns
     - 4.99 ns
     - decision
   * - VREF
     - 143.8 mV
     - 143.0 mV
     - 141.4 mV
     - refstart
   * - Reference start-up with the wait load
     - 2.6 µs
     - 17.6 µs
     - 0.3 µs
     - refstart
   * - Reference noise over the whole band of its dominant pole, 85 °C, from .noise (the closed form of tools/noise.tcl gave 0.82 to 0.86 of it on the reference before its M3 was widened, runs/noise)
     - 78.0 µV
     - 72.4 µV
     - 84.5 µV
     - refnoise
   * - Model trip point, and its distance to the transistors' (model)
     - 1.6105 V, 1 mV
     - 1.5965 V, 1 mV
     - 1.6025 V, 1 mV
     - model
   * - Average supply current at 1 MS/s (over the 3 µA limit, pending)
     - 3.29 µA
     -
     -
     - power
   * - Power-down current, clock running
     - 20.5 nA
     -
     -
     - power

The slowest reference start-up is at fs, 1.4 V and 0 °C with res and cap high, 43.6 µs in the same run (signoff/crossings.toml), and sets N_WAIT. Three boosts of the reference during the wait were tried toward the 20 µs start-up goal and none went in (runs/startup). The capacitor corner moves the divider's trip by −12.5 mV and +16.2 mV at tt, over the 12 mV that the project holds (signoff/pending).

After a supply ramp of 1 µs to 1 ms with PD held low, or after PD falls, PB comes within 2 mV of its final value at most 24.0 µs, 32.6 µs and 20.8 µs later at tt, ss_cold and ff_hot at 0 °C and 85 °C, and at most 33.5 µs later at the crossings, inside the 72-cycle wait (biasstart, in the same run, schematic bias with the extracted comparator as its load).

Model
-----

The model in model/ is SystemVerilog with real numbers. Each rising clock edge it sets X to VDD·k plus the shift of the active bits (each bit's own step per volt of VDD, and the half step in the magnitude cycles), and DEC to whether X − INN lies below the comparator's threshold, which moves linearly with VDD between its values at the wake supply and at 1.62 V. The model bench takes k, VREF, the steps and the thresholds from a block deck of the whole macro at the same corner and compares the model's trip on the monitor's supply plan with a monitor run on transistors. The model runs the calibration RTL unchanged, so its last two bits are also the majority of three firings, and it can add the comparator's noise to each firing (0 for the comparison). In the CI run named under Figures the two agreed within 1 mV at tt, ss_cold and ff_hot, and woken at 1.95 V at tt seed 2 agreed to 1 mV; seed 1 gave no value, because the search of its block deck saw DEC set and cleared at the same input (signoff/pending).

Curves
------

.. image:: plots/vref_temperature.png

VREF over temperature at 1.8 V for the three process corners, from ``make refsweep`` (runs/refsweep, schematic).

.. image:: plots/monitor_tt.png

The whole macro at tt: wake at 1.8 V, hold at 1.80 V, ramp from 1.75 V at 5 mV per clock to 1.70 V and on at 1 mV per clock until three clocks after FLAG sets, then 1.40 V. Drawn by tools/plot.tcl from the tt monitor run of the CI run named under Figures (comparator, latch and DAC extracted, the other blocks schematic).

.. image:: plots/startup_tt.png

The wake-up from the same run: VREF settles within 4 µs of EN, RUN rises after the 72-cycle wait, and READY follows the sign cycle and the nine magnitude cycles.

.. image:: plots/trip_temperature.png

The trip point at 0 °C and 85 °C at each corner, woken at the corner's supply (1.8 V at tt, 1.4 V at ss_cold, 1.95 V at ff_hot), from the trip_point rows of the same run.

.. image:: plots/model_distribution_tt.png

A thousand draws of the real-number model at tt from the block spreads of runs/spread (``make model`` at commit 626c00f, runs/model/tt), on the circuit before the comparator's new tail and the larger C_X, and not rerun since. The model, not the transistors, made this distribution; its sigma of 22.1 mV is wider than the 12.3 mV of the 30 transistor samples, because the residual term it draws still counts the comparator's systematic supply dependence.

Layout
------

.. image:: plots/layout_strongarm.png

The comparator (48.0 µm by 50.3 µm). The low-vt input pair, the latch PMOS and the latch NMOS each form a common-centroid ABBA row with dummies, the source switch and the tail are drawn as fingers in the pair's row, the PMOS sit in an n-well ring and the NMOS in a substrate ring. Its four fast nets carry 58.1 fF of wiring, more than the 40 fF of the plan (signoff/pending). The bias (cmpbias) is not drawn.

.. image:: plots/layout_trimdac.png

The trim DAC (111.4 µm by 109.4 µm). 2 µm MIM units in a 16 by 12 grid inside a ring of dummy units, with the twelve series units a side to X in a point-symmetric block at the centre, only load and spare units beside that block and along the X route, and the plate drivers in a row below.

.. image:: plots/layout_srlatch.png

The output latch (13.4 µm by 18.5 µm), mirror-symmetric so that both comparator outputs see the same load.

Area
----

The drawn blocks' areas come from their extractions. The other analog blocks are not drawn yet, so their areas are estimates from ``make area`` (tools/area.tcl): each device's outline (MOS fingers with their contacted diffusion, resistor bodies, MIM plates) is grown by a margin for spacing, rings and wiring, and the margins are fitted so that the same sum gives the extracted areas of the three drawn blocks (5.3 µm around each MOS or resistor, 4.9 µm around each MIM plate). On the drawn blocks one at a time those margins give 965 µm² for strongarm and 673 µm² for srlatch, so a single block's estimate can be off by a factor of two. The logic's area is that of its routed block from the OpenROAD flow.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - View
   * - strongarm
     - 2416 µm²
     - extracted
   * - srlatch
     - 248 µm²
     - extracted
   * - trimdac
     - 12187 µm²
     - extracted
   * - ref3t
     - about 4300 µm²
     - estimate
   * - scdiv
     - about 6000 µm²
     - estimate
   * - phasegen (mostly its 900 µm delay resistor)
     - about 7900 µm²
     - estimate
   * - atimon_cal and the clock gate
     - 6400 µm² (80 µm by 80 µm, 1436 µm² of cells)
     - routed by the OpenROAD flow
   * - atimon, sum
     - about 39500 µm²
     - estimate

The drawn areas are ``CELL.area_um2`` from ``signoff run`` of signoff/strongarm.toml and signoff/trimdac.toml in the CI run named under Figures. The estimates are from ``make area`` at commit 1b9ceb6, before C_X, C_H, the reference's M3 and the comparator's bias grew in this circuit, so scdiv, ref3t and the bias are larger than their estimates; the sum only swaps in the new drawn areas. The logic's block is from the flow bench (``signoff sim signoff/atimon.toml flow``, commit 15b70e7). Blocks are not yet placed together, so the sum leaves out the space between them.
