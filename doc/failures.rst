Design failures
===============

Each entry is a failure met while building atimon, with its cause and the fix that now stands in the tree.

Every figure here is from the schematic with estimated wire loads, in a run made while building on the tree of that time; the run is named under each entry. Those runs' outputs were scratch under build/ and are not kept. Figures of the present circuit, with their runs, are in atimon (Results) and the datasheet (Figures).

Reference
---------

M3 as nfet_01v8_lvt carries picoamps
  With its gate tied to its source, an nfet_01v8_lvt of 400 µm passed 23 pA at ss and 0 °C and 1.0 nA at tt, so refstart read 50 ms at ss_cold and 690 µs at tt. Its threshold with body effect is 0.5 V to 0.6 V, which no width can make up at a gate-source voltage of zero. M3 is now the kit's native nfet_03v3_nvt, the zero-threshold device of the published 3T topology. This departs from the specification's device list (nfet_01v8 and nfet_01v8_lvt) and stands in signoff/pending.
  Run: refstart at tt and ss_cold with the nfet_01v8_lvt M3.

VREF spread of ±5.6% with the first native current source
  A native M3 of W = 1 and L = 0.9 with the first M1 (L = 0.15) and M2 (L = 8) gave 159 mV at ss and 142 mV at ff, because the two lengths move differently between the process corners. M1 at L = 0.16 and M2 at L = 1 at the zero-TC ratio gave ±0.78%. The low spread depends on M1 sitting just below the model bin edge at L = 0.18 (L = 0.19 gives about ±7%), so ``make refsweep`` is rerun whenever M1 changes.
  Run: ``make refsweep`` with each pair of lengths.

Start-up under mismatch with a small native device
  A stack of two native devices of W = 3 had a 12% sigma of current, and two of ten ss_cold samples settled later than 55 µs. M3 is now a stack of four of W = 7.5 (5% sigma). Each native device is binned only up to L = 0.9, so the stack stands in for a longer channel.
  Run: refstart with ten mismatch samples at ss_cold.

M1 mismatch against the VREF budget
  At W = 60 the estimated VREF sigma was 1.0% against a 1.2% allocation. M1 is now W = 100 (0.87% measured over ten samples at tt).
  Run: the 1.0% is an estimate made before any sampled run; the 0.87% is from ten mismatch samples of the reference at tt, in a deck that was not recorded.

Reference current read from a transient
  The supply current alternates from step to step in a transient, so a point reading gave 485 nA at tt where 98 nA flows. refstart now averages the integrated charge.
  Run: refstart at tt.

refstart read a false overshoot with a coarse time step
  A fixed 100 µs maximum step gave 5.2 µs or 5.8 µs and a 2.1 mV overshoot at ff_hot. The bench now lengthens the run tenfold at a time, with a thousand steps in each, until VREF has settled.
  Run: refstart at ff_hot.

refnoise aborted with no noise input
  The supply source had no AC value, so ``.noise`` stopped. The current injection source is now the noise input.
  Run: refnoise, which stopped before printing a figure.

Comparator and latch
--------------------

Regeneration too slow at ss_cold
  The first cut (tail 2/0.5, pair 4.5/2, regular-threshold latch PMOS) took 14.5 ns to decide at 1.4 V and 0 °C, where the NMOS and PMOS thresholds add up to about 1.4 V. The latch PMOS are now low-threshold devices, the tail is wide and short, and the pair is shorter (5.07 ns at ss_cold).
  Run: decision at ss_cold, first cut and present cut.

Offset from the small reset devices
  The kit's mismatch model makes a minimum nfet_01v8 very poor, and the DP and DN resets added several millivolts of offset. They are now W = 1, L = 0.5.
  Run: mismatch samples of the comparator; the deck and corner were not recorded.

DP and DN dip below VSS when the tail turns on
  The input pair draws part of its channel charge from its drains, which dip to −0.3 V to −0.8 V and forward-bias the reset junctions. This costs about 1.5 ns and is not fixed yet.
  Run: decision; the corner, and how the 1.5 ns was found, were not recorded.

Decision bench saw no transition
  The latch powered up with Q high, so the first rising decision was missed. The bench now spends a cycle forcing Q low.
  Run: decision; the corner was not recorded.

Offset depended on the time step
  The same seed read −6.5 mV to −9.1 mV at default tolerances. Offset and decision decks run with reltol=1e-4.
  Run: one mismatch sample at default tolerances; the deck and corner were not recorded.

Whole-circuit decks froze the latch at its balance point
  With ngspice's default trtol of 7 and steps of 100 ns between clock edges, the latch sat at OUTP = OUTN = 0.9 V for the whole evaluation with 21 mV at its input. With trtol=1, which ngspice also sets itself when XSPICE devices are present, it regenerates within 2 ns. Every deck that runs the comparator in a loop sets trtol=1.
  Run: a whole-circuit deck at trtol=7 and at trtol=1; which deck, and the corner, were not recorded.

Solver stepped across the firing at ff_hot
  With steps of up to 100 ns between clock edges, ngspice crossed the rising PH_CMP edge and the start of regeneration in one 1.4 ns step, and the comparator latched the wrong way with 28 mV at its input, so the monitor counted 13 wrong decisions at ff_hot. The loop decks now place breakpoints every 5 ns from 15 ns to 70 ns after each clock rise.
  Run: monitor at ff_hot, before and after the breakpoints.

Gate-level logic gained wait counts
  In the power deck the synthesised logic at transistor level raised READY 8 cycles early, and 2 cycles early with the gates alone, while the same netlist in Icarus counted correctly. With a 10 ns step limit the count was right, so the solver had stepped across the kit flip-flops' internal regeneration. Breakpoints in the first 8 ns after each clock edge give the right count at a fifth of the cost of the shorter step limit.
  Run: power at tt, a deck of the gate netlist alone at transistor level (not committed), and the same netlist in Icarus.

Search and ramp disagreed in the offset bench
  One mismatch sample at ff_hot searched as if the offset were about −10 mV and then read the comparator as if it were below −13.4 mV, so the ramp found no flip point. The same run at reltol=1e-4 gives a raw offset of −15.0 mV, a code of −5 and a residual of 0.1 mV. The offset bench now runs at reltol=1e-4. The monitor keeps the default to stay within its run-time budget, so its trip points may carry an error of the same kind, which has not been measured.
  Run: offset with ten mismatch samples at ff_hot, at default tolerances and at reltol=1e-4. Later, at tt with seed 1, the residual read 1.557 mV at reltol=1e-4 and 0.014 mV at the default, so the default moves it by about 4 mV. The monitor at nominal devices read a trip point of 1.6185 V at tt at both tolerances (signoff sim, 629 s of CPU at reltol=1e-4 against 315 s), so it stays at the default.

A switch in front of the hold capacitor made the comparator read INN high
  The first offset bench ramped the comparator's reference input, with a switch between C_H and the comparator to keep the ramp off INN. That switch isolated INN while the tail turned on, so the kick of the input pair moved INN alone and the comparator read it tens of millivolts high. INN now keeps its own hold capacitor, as in the macro, and the bench moves X by stepping one unit capacitor instead (atimon, Departures from the plan).
  Run: the first form of the offset bench at tt; that form is not kept.

Divider, trim DAC and phases
----------------------------

Settling delay spread 4.8 times over the corners
  A current-starved PMOS delay gave 28 ns at ff_hot and 136 ns at ss_cold, and drew 0.45 µA, because its square-law current collapses at 1.4 V and 0 °C. An RC delay on a high-resistance poly resistor into a long-channel detector gives 24.6 ns to 38.9 ns.
  Run: a transient deck of phasegen alone at ss_cold, tt and ff_hot; that deck is not committed.

Non-overlap gaps did not grow with the delay device
  With the long PMOS on the rail side of its switch, its channel charge reached the output at once, and gaps stayed at 0.5 ns to 1.8 ns whatever its length. On the output side, L = 8 gives 1.9 ns to 9.3 ns.
  Run: the same phasegen deck at ss_cold, tt and ff_hot.

VREF dummy on a capacitor of its own
  The dummy beside the X-to-VREF switch had its far side on a 0.2 pF capacitor. That capacitor discharged during the wait, and at the first normal cycle it pulled VREF down by 6.6 mV, just as INN sampled it for the first decision loaded into FLAG. Both ends of the dummy are now on VREF.
  Run: a whole-circuit deck with the calibration logic; which deck, and the corner, were not recorded.


C_A's plate on VSS in calibration
  The normal-connection threshold sat 0.41 mV at tt and 0.33 mV at ss_cold below the calibration one. C_A's plate now stays at VDD through every evaluation in both connections, resting at VSS only while X is reset in normal mode, and the gap is +0.03 mV and +0.01 mV. The mechanism was not isolated. The tail's state at firing and X's settling were ruled out by a trial in which X rested near k·VDD.
  Run: offset at tt and ss_cold after each step, schematic.

VREF dummy in phase with the switches
  The dummy that closed with the normal-mode reset held VREF 0.8 mV to 1.0 mV low through the evaluation. The reference lifted it again in the reset phase, so INN was held 0.28 mV (tt) and 0.45 mV (ss_cold) high. Each switch on VREF now has an anti-phase dummy of half its size, and INN is held within 0.06 mV.
  Run: offset at tt and ss_cold, schematic.

Calibration ramp too narrow at ff_hot
  The offset moved by more than 3 mV between the wake at 1.95 V and 1.62 V, so one ff_hot sample was already below the start of a ±3 mV calibration ramp and the bench failed. Both ramps now span ±12 mV about the rest point.
  Run: offset with ten samples at ff_hot, schematic.

The comparator's offset moves with the supply
  With the residual taken at 1.62 V in the normal connection, the search's code set at the wake supply no longer cancels the offset. With the first comparator one ff_hot sample calibrated at −18.1 mV at 1.95 V and read −9.9 mV at 1.62 V. The tail pulls the pair's sources to VDD, so every device's share of the offset changes with VDD. A tail that holds the pair's current against VDD is the remedy that the plan names, and it is not built yet.
  Run: offset with ten samples at tt, ss_cold and ff_hot, schematic, first comparator.

Closing corners and mismatch
----------------------------

Reference settled in 125 µs at fs, 1.4 V and 0 °C
  The native M3 stack of W = 7.5 carried 5.67 nA there with res and cap high, against 15 nA at ss_cold, and charged C_REF, C_X and C_H in 125.4 µs. N_WAIT had been sized from ss_cold, so the first decisions came while VREF was still 6.4 mV short. M3 is now W = 25 (18.3 nA there), which settles in 47.4 µs at that crossing and at most 19.1 µs at the three corners, and N_WAIT is 72 cycles, 1.5 times the slowest. The reference now draws 306 nA at tt against the 0.1 µA that the plan gave it, which the macro's current still carries. The crossing is kept as a row in signoff/crossings.toml.
  Run: refstart at fs_1v4_cold_rchigh, tt, ss_cold and ff_hot (signoff sim, schematic), with M3 of W = 7.5, 17.5, 20, 22.5 and 25.

Start-up counted cycles, not the reference
  startup_us was READY − EN, so it read 84.8 µs at every corner while VREF could still be settling. The monitor now takes the later of READY and the first clock rise from which VREF stays within 0.5 mV of its settled value, and fails when VREF still moves by more than 0.25 mV over the last ten cycles before the 1.80 V hold.
  Run: measurement tests of the monitor script (tests/monitor_test.tcl).

VREF mismatch was the largest term of the trip spread
  Over 30 mismatch samples of refstart at tt, VREF had a sigma of 0.97 mV with M1 of W = 100 and M2 of W = 500, or 10.8 mV at VDD. M1 and M2 now have twice the width at the same lengths and ratio, and the sigma is 0.68 mV (7.6 mV at VDD). VREF over the corners and temperatures of the reference sweep stays within 141.4 mV to 143.8 mV.
  Run: refstart with 30 mismatch samples at tt (signoff sim, schematic), before and after, and ``make refsweep``.

The divider ratio's mismatch was budgeted from the wrong figure
  The plan took 2.8%/√(W·L) for a MIM unit, 1.42% for one 2 µm unit, and gave the ratio C_A/C_X a sigma of 0.45% (7.3 mV at VDD). The kit's model gives a unit 0.47%/√(W·L), and ten mismatch samples of the ratio bench at tt read a sigma of 0.045%, about 0.7 mV at VDD. Larger C_A and C_B units would buy almost nothing, so they are not enlarged.
  Run: ratio with ten mismatch samples at tt (signoff sim, schematic), and the kit's sky130_fd_pr__cap_mim_m3_1 model.

The power run set the length of CI
  The power run took 1234 s, about 18 minutes in, with the synthesised logic at transistor level, and the whole CI took 39 to 41 minutes. Its normal-mode window is now 20 cycles instead of 100, which reads 0.47% lower, and power-down starts at 108 µs.
  Run: power at tt with both windows (runs/power).

Kit cells had no junctions
  The clock gate, the buffers and the synthesised logic came from the kit's SPICE netlists, which carry no junction areas. They are now simulated from the kit's layouts, extracted, and the average current at tt rose from 1.51 µA to 1.98 µA and the power-down current from 12.1 nA to 20.3 nA.
  Run: power at tt before and after (runs/power).

DP and DN below VSS (mended)
  At tt the pair's drains fell to about −0.2 V while MR1 and MR2 released, and then to −0.77 V while TAIL rose from 1.06 V to 1.59 V in about 100 ps, as the drain share of the pair's channel charge (24 µm² of gate) landed on a few femtofarads. A slower tail alone (0.6/1) still gave −0.32 V to −0.52 V and 31 ns decisions. MR1 and MR2 now take a delayed reset clock (CLKBD, through a long NMOS), so they hold DP and DN at VSS until the channel has formed. The extracted comparator's lowest DP and DN voltage is −0.158 V at ff_hot and 85 °C, the worst corner. The schematic reaches −0.227 V there.
  Run: decision at every corner at 0 °C and 85 °C, schematic and extracted (signoff sim and signoff run signoff/strongarm.toml).

The offset at ff_hot came from the latch NMOS, not the pair's beta
  The kit draws only threshold mismatch (delvto), so a beta term gets no weight in any sampled run. A threshold shift on one device at a time showed that the latch NMOS M5 and M6 (1/0.5) reached the input with a sensitivity of 0.98 at ff_hot, 9.9 mV of the 10.3 mV estimated there. They are now low-threshold devices of 2/1, the tail is 5 µm instead of 6, and the latch PMOS are 5/0.5. The delayed reset adds a term of about 3.3 mV at ff_hot. The comparator's own offset sigma over 30 samples is 3.66 mV at tt, 2.56 mV at ss_cold and 4.63 mV at ff_hot extracted, and 5.35 mV at ff_hot on the schematic.
  Run: cmpoffset with 10 and 30 mismatch samples at tt, ss_cold and ff_hot, schematic and extracted, and a threshold or width shift on one device at a time in a copy of that bench (not committed).

The drawn comparator's wiring doubled its decision time at ss_cold
  With the first latch sizes the drawn cell took about twice the schematic's decision time at ss_cold. The latch PMOS are now 5/0.5 and the latch NMOS low-threshold, and the extracted cell decides in 8.96 ns at ss_cold and 0 °C with the latch loaded by the logic's gates.
  Run: decision at ss_cold at 0 °C and 85 °C, extracted.

The comparator's systematic offset followed its output wiring
  The latch outputs moved the offset by about 7 mV per femtofarad of imbalance. OUTP and OUTN now have equal and symmetric track spans, matching neighbours, equal trunk heights and mirrored trunk positions, with a dummy at the centre of each ABBA row. The extracted cell's nominal offset is +1.38 mV at tt, +0.28 mV at ss_cold and +1.97 mV at ff_hot and 85 °C.
  Run: cmpoffset at nominal devices, extracted.

Trim DAC layout
  - Magic refused a via4 stacked on the unit's own via3 (136 errors). The via4 now sits on a metal4 tab beside the plate.
  - Strap ends and the via4 under the BN stub broke the 1.6 µm metal5 spacing. They were moved.
  - A BP track beside the bit 0 and half tracks added about 7 fF to bit 0, about half of its weight. The BP or BN track now runs at the column's edge with the VSS track beside it.
  - The BN metal5 bus over the bit buses coupled 10.9 fF to bit 0. It now runs over the bottom dummy row.
  - Bit 1 units beside the series block coupled 0.56 fF into X, and the step from code 15 to 16 was −0.51 LSB. The strips now point away from the X route and the loads and spares stand beside the block, which gives −0.09 LSB.
  - The BN bus beside the bit 0 bus made bit 0 0.15 mV heavy at 1.4 V. The bus order is now BN, BP, VSS, then the bits.
  Run: trim_block at tt, ss_cold and ff_hot, extracted (signoff run signoff/trimdac.toml), and step decks of the extracted DAC at tt and 1.4 V (not committed).

The drawn blocks moved the divider ratio by 3%
  The extracted trim DAC puts about 9 fF between X and each bridge node, in parallel with the series units, and the extracted comparator adds its input wiring to X. The ratio k fell from 0.0888 to 0.0860 at tt, which raised the trip point by about 30 mV. C_B now has 75 units instead of 78.
  Run: ratio at tt, schematic and extracted, before and after.

Trip spread toward 13.5 mV at tt, attempt 1
  The spread's largest measured term was VREF (10.8 mV at VDD), so M1 and M2 of the reference were doubled in width (7.6 mV at VDD). In the same change the comparator was resized (its own offset sigma fell from 7.5 mV to about 2.1 mV in the loop) and the divider's ratio was found to contribute only about 0.7 mV. The trip sigma at tt over 8 samples went from 24.0 mV (CI run of commit 32dd7b1) to 16.0 mV (CI run of commit 7a03a55), with 3σ from 1.5636 V to 1.6599 V against the stretch goal of 1.5795 V to 1.6605 V. Eight samples give an interval of 10.6 mV to 32.6 mV at 95%. The 30-sample run of ``make spread`` on the same circuit then read 12.3 mV at tt (9.8 mV to 16.5 mV), 15.4 mV at ss_cold and 13.3 mV at ff_hot, with every sample between 1.5605 V and 1.6535 V, but the mean at tt sits at 1.6121 V, so 3σ still reaches 1.5752 V, below the goal's 1.5795 V. Attempts 2 and 3 are not made yet.
  Run: the two CI runs named, schematic for the first and extracted comparator and DAC for the second, and ``make spread`` at commit 52e0139 (runs/spread).

The comparator's offset still moves with the supply: four attempts
  residual_offset read 3.685 mV at worst (CI run of commit 7a03a55). A gate shift on one device at a time, at ff_hot and nominal devices on the schematic, showed that the input pair's share is the same at 1.62 V and 1.95 V, while the latch PMOS M3/M4 and the delayed reset MR1/MR2 reach the input 0.11 and 0.21 mV per mV of their mismatch more at 1.95 V: the switched tail sets the pair's current by VDD. Over ten samples the comparator alone moved by up to 3.5 mV between the two supplies, extracted. Attempt 1 was the landed resizing (R3-4). Attempt 2 held the tail's gate at a fixed voltage below VDD from an ideal source: a long regular-threshold tail (10/0.5) moved by 0.03 mV at most, but took 15.7 ns to 64 ns to decide at ss_cold and 0 °C, and tails strong enough there (short or low-threshold) moved by 0.8 mV to 1.7 mV, because their current follows their drain voltage; a gate at a fixed fraction of VDD moved by up to 0.36 mV and failed at ss_cold. Attempt 3, a gate kicked by a capacitor and clamped by two PMOS diodes, moved by up to 3.5 mV. Attempt 4 held the gate of a 200/0.5 tail at a replica bias from a beta multiplier (108 nA at tt, off in power-down) and switched the tail at its source. It moved by 0.27 mV at most, but decided in 8.42 ns at ss_cold on the schematic and took DP and DN to −0.38 V, because the input pair holds TAIL so high that a saturated tail carries about 65 µA at ff_hot and the same bias gives less than half of that at ss_cold. None went into the macro. The next step is the input pair (a wider, shorter pair of the same area frees headroom) or a bias that rises at ss and 0 °C, and residual_offset stays in signoff/pending.
  Run: cmpoffset at ff_hot at 1.62 V and 1.95 V, ten samples extracted and schematic, and six samples for each variant on the schematic (also at tt and ss_cold for attempt 4); decision at ss_cold at 0 °C and 85 °C for each variant (runs/residual).

The trim DAC's own bench carried the old divider
  benches/trim_block.sp still loaded X with 78 C_B units after the divider went to 75, stepped C_A's plate while X was reset to VREF, although the divider holds that plate at VDD through calibration, and left out the divider's 10 fF wire estimate and its normal-mode reset switch. It now loads X as scdiv does in calibration. The span at tt moved from 71.0 mV and 70.5 mV to 71.4 mV and 71.2 mV (0 °C, 85 °C).
  Run: trim at tt on the extracted DAC (signoff sim signoff/trimdac.toml), before in the CI run of commit 7a03a55 and after on the tree of commit 52e0139.

CI spent a quarter of each offset run and half of each monitor ramp on what no row reads
  The offset bench ran the 72-cycle wait at reltol=1e-4, although the comparator cannot fire before RUN rises. It now tightens the tolerance at 75 µs with ngspice's stop and resume, and its measurement fails if a firing comes first. Seed 1 at tt gave the same figures to the microvolt as a run at reltol=1e-4 throughout (residual 1.982 mV, mode gap −0.078 mV), against 1.868 mV and +0.036 mV at the default tolerance, and over the thirty samples of CI the worst residual, raw offset and mode gap at each corner came out as in the CI run before the change, to within 1 µV. The offset runs took 287 s to 423 s in CI, against 351 s to 377 s before, under a different load, so the saving was not measured cleanly. The first try stopped on the RUN bridge's output, which the deck did not save, and then on a voltage condition that stayed true after the resume, so every step stopped; the stop is now deleted once it has fired. The monitor ramp ran at 1 mV per clock from 1.75 V, 50 clocks above the top of the trip window; it now steps 5 mV per clock down to 1.70 V, and the trip at tt is still 1.6185 V.
  Run: offset at tt, nominal and seed 1, at both tolerances (scratch decks from signoff sim) and signoff sim of the new deck; monitor at tt (signoff sim), 202 s with the new ramp beside other runs; both with the comparator, latch and DAC extracted and the other blocks schematic.

A wait-only boost of the reference gave back its time in overshoot
  startup_stretch asks for 20 µs, which leaves a wait of about 11 cycles, so the reference must settle within about 7.3 µs with the wait load. Three boosts that are on only at the start of the wait were tried on a copy of ref3t behind the PD header: a PMOS of 0.42/20 from the header into VG for 4 µs, and a native device of 25/0.5 beside M3 for 5 µs and for 2 µs. The slowest settling, at fs, 1.4 V and 0 °C, went from 47.5 µs to 31.3 µs, 22.8 µs and 19.8 µs. The native boost charges C_REF, C_X and C_H quickly but lifts VREF by 10 mV to 21 mV, because the reference's output rises with its current, and once the boost stops that excess drains through M1 at the weak corner's own current in about 18 µs, whatever the boost's length. The PMOS boost lifts VREF less but loses its current at 1.4 V. None went into the macro, and the best would give about 38.8 µs from EN. startup_stretch stays printed at 80.8 µs (signoff/pending).
  Run: refstart of each variant at tt, ss_cold, ff_hot and the two slowest crossings, schematic reference (runs/startup).

Model and logic
---------------

The model missed the trip at ff_hot by 6 mV
  The first model bench took each array's step as a 31st of its full-scale step. At ff_hot the search lands on code −1, and the model tripped at 1.6365 V against 1.6425 V on transistors, 6 mV against the 5 mV limit, while tt and ss_cold (code 0) agreed to the millivolt. Running the monitor deck at reltol=1e-4 throughout left both trips where they were, and taking the comparator's threshold at 1.6425 V instead of 1.62 V moved it by 0.11 mV only. Stepping bit 0 alone showed the cause: its unit moves X by 4.04 mV at 1.95 V, 15% more than a 31st of the full scale (3.51 mV), which puts 0.44 mV more shift on X than the model did, or 5 mV at VDD. The block deck now steps each bit of both arrays alone at v_trip, and the model adds each bit's own step. All three corners then agree to the millivolt.
  Run: the model bench at ff_hot (signoff sim, schematic of ref3t, phasegen and scdiv, comparator, latch and DAC extracted) at commit 567df7e, with the monitor deck at reltol=1e-4, with v_trip at 1.6425 V, and with bit 0 alone in place of the full scale, each in a scratch copy; then the bench of commit 626c00f at tt, ss_cold and ff_hot.

The first normal decisions see VREF still recovering from calibration
  With the offset bench's threshold search in place of its ramp, the normal connection's first firing was read for vref_hold, and INN sat 0.27 mV below the settled VREF at ss_cold (sample 7), against the row's 0.2 mV, falling to 0.17, 0.11, 0.08 and 0.06 mV in the next four cycles. VREF takes a few cycles to recover from the change of connection. The ramp had crossed its threshold only about fifteen cycles after the change, so it never read those cycles. The row is meant for the hold near the trip, where the macro has long been in normal mode, so the bench now holds the lowest code for six cycles after the change and reads the hold on the search that follows. The first decision after READY still sees INN up to 0.27 mV low at ss_cold, about 3 mV at VDD, which is not mended.
  Run: the offset bench in the CI run of commit 17dcfe2 (comparator, latch and DAC extracted, the other blocks schematic), read firing by firing; then offset at ss_cold on seven samples (signoff sim) with the new deck.

The offset bench's ramps took two thirds of each offset run
  Each ramp of X took 48 cycles at reltol=1e-4, 178 s of a 232 s run at tt with nothing else on the machine. A successive-approximation search of X by a bench searcher in the same Icarus simulation as the logic now finds each threshold in 13 firings, and the run took 128 s. At tt seeds 1 and 2 the raw offset moved by −0.068 mV and +0.044 mV against the ramp, within the two reads' 0.1 mV steps, and over the thirty samples of CI the worst residuals moved by at most 0.05 mV. The search first tries both ends of its span and ends by trying the step above its result and the result again, so a decision that misled it shows as a high decision above a low one, which the offset script fails on.
  Run: offset at tt with rusage at each segment (scratch copies of the deck, unloaded), signoff sim of the new deck at tt on two samples, and the CI runs of commits f52b250 and 144fe05 (comparator, latch and DAC extracted, the other blocks schematic).

Holding the calibration from wake to trip
-----------------------------------------

The capacitor corner moved the trip by −17 mV and +22 mV
  X carried 55.9 fF that is not MIM, 6% of C_X, so the kit's MIM corner moved k and the trip. An AC breakdown at tt with the comparator in reset put 17.6 fF on the comparator's gates, 5.5 fF on its INP wiring, 10 fF on the wire estimate, 1.5 fF on the reset switches and 21 fF on the trim DAC's wiring to X. The move goes as VREF times that capacitance over C_A, so C_A grew from 9 to 17 units and C_B was set for the same k, and the shift read −9.6 mV and +12.5 mV with the DAC of that time.
  Run: the ratio bench at tt, tt_cap_high and tt_cap_low (signoff sim of signoff/crossings.toml), and AC decks of the divider's load (scratch), comparator and DAC extracted.

The first C_B left the tt trip 8.5 mV low
  With 157 units of C_B the monitor at tt read 1.6115 V. One more unit gave 1.6205 V.
  Run: monitor at tt (signoff sim), comparator and DAC extracted.

The larger wait load took the reference past its wait
  C_X of 1.78 pF and C_H of 1.74 pF took refstart at fs, 1.4 V and 0 °C from 47.5 µs to 68 µs, more than the 48 µs that N_WAIT = 72 allows at 1.5 times. The native M3 carried 18 nA there. The M3 stack is now W = 42 (28.8 nA), which settles in 43.5 µs, and M1 grew from W = 200 to 206 to hold VREF at tt, because VREF rises with the current by a slope that depends on the process. VREF then spans 140.8 mV to 144.7 mV over ss, tt and ff at 0 °C to 85 °C, against 141.4 mV to 143.8 mV before, and the reference draws 481 nA at tt instead of 306 nA.
  Run: refstart at every corner and crossing, refnoise, ``make refsweep`` and the monitor at fs_1v4_cold_rchigh (signoff sim, schematic reference).

The two trim benches disagreed by 4.7 mV of span
  The macro's trim bench read 75.4 mV and the DAC's own bench 70.7 mV for the same extracted DAC. The DAC's own bench loaded X with a 12/1 PMOS in full inversion, while the macro's comparator sits in reset with its pair near threshold, so X saw much less gate capacitance there. Swapping that one load in a copy of the macro deck read 71.3 mV. Both configurations now run one deck, which loads the DAC with the macro's own reference, phases, divider and comparator.
  Run: trim at tt in both configurations and in a scratch copy, DAC and comparator extracted.

Bit 0 stepped 11% to 16% heavy
  Each bit's bottom-plate route carried a fixed coupling to the bridges, which weighs most on the smallest bits: 4.7 fF from tracks beside the bridge track, 0.6 fF to 0.9 fF from each track under the series plates, 0.07 fF to 0.16 fF per bus from the bridge reset's risers, and up to 0.11 fF to X from units next to the X route, which counts about fourteen times. The layout now keeps only load and spare units beside the series block and along the X route, runs each series column's bridge track between two VSS tracks and shields the block from below with metal2. The largest step is within 1.8% of the mean and the half plates within 1%.
  Run: trim at every corner and crossing on the extracted DAC (signoff sim), and a static estimate from the extracted netlist.

Metal3 shields were refused by DRC
  Unrelated metal3 must stay 1.34 µm from any MIM plate, which leaves no room between units. The shield is in metal2 and metal1.
  Run: signoff's drc of the trim DAC.

The half step on BN read 5% low at tt and 85 °C
  X was read 0.45 µs after the step, long enough for the reset switch's leakage to show. The trim bench now reads X where PH_CMP fires, as the comparator does.
  Run: trim at tt, 85 °C, extracted DAC.

One extra MIM load on BN balanced the arrays at one capacitor corner only
  The ratio of the two spans ran from 1.0025 at ss_cold to 1.0079 at ff_hot with two extra units on BN. With one, it holds within 0.5%.
  Run: trim at tt, ss_cold and ff_hot, extracted DAC.

The negative array's idle plate was dragged at slow NMOS
  At sf_1v4_cold and ss_1v4_cold_rclow the largest step was 4.9% and 3.3% over the mean. When the bit 3 plates fall, BN drops 0.23 V and drags the idle bit 4 plate 0.29 V below VDD through its 32 units, and a 0.42 µm PMOS pulls it back, still 8 mV short when PH_CMP rose. The PMOS of the negative array's bits 3 and 4 is now 0.84 µm, and the step is within 1.4%.
  Run: trim at the crossings (signoff sim of signoff/crossings.toml), extracted DAC.

The series units brought back the capacitor corner's shift
  With C_X at 1.78 pF the DAC needs twelve series units a side for an LSB of 2.0 mV, and each brings about 1 fF of extracted coupling between X and its bridge that does not follow the MIM corner. With C_B re-centred to 145 units, the share that is not MIM is 4.4% and the shift reads −12.7 mV at cap high and +16.4 mV at cap low, over the 12 mV that the project holds. This is not mended (signoff/pending).
  Run: the ratio bench at tt, tt_cap_high and tt_cap_low (signoff sim), DAC extracted.

Device bypass made the logic run early
  ``.option bypass=1`` in the loop decks' solver settings cut a 90 µs slice of the monitor deck from 39 s to 33 s, but the offset bench at tt then failed, because its first firing came before the deck tightens its reltol. It was removed. The slice's own figure is weak: its co-simulation did not start, so the logic never ran in it.
  Run: a scratch slice of the monitor deck at tt, and offset at tt on two samples (signoff sim).

A regular-threshold input pair left the tail no headroom
  At ss, 1.4 V and 0 °C a regular pair sits about 1.1 V above its 0.15 V inputs, which left 0.17 V for the source switch and the tail at 5 µA, even at W/L 22. The pair is low-vt. It matches worse (about 11.5 mV·µm against 8), so it takes 12 µm² of gate.
  Run: decision at ss_cold, and offset sensitivities at ff_hot, on the schematic (signoff sim and scratch decks, runs/residual, attempt 5).

A wide, short low-vt pair fell into triode before the latch took over
  With a 24/0.5 pair the latch PMOS's mismatch reached the input at 0.52 mV per mV and moved by 0.037 mV per mV between 1.95 V and 1.62 V, because the pair left saturation while DP and DN rose to the latch PMOS's threshold. A 12/1 pair with 10/0.5 latch PMOS brought that to 0.35 mV per mV and 0.017.
  Run: cmpoffset with one device's threshold moved by 10 mV, ff_hot, schematic (runs/residual, attempt 7).

A longer reset hold put the reset's mismatch into the drift
  Holding DP and DN longer lifted their lowest point, but with the delay NMOS at L = 2 the reset's mismatch moved by 0.035 mV per mV between the supplies, against 0.001 at L = 1.3. The delay is L = 1.3, the reset 1.5/0.5, and the wider latch PMOS adds capacitance on DP and DN, which keeps them above −0.2 V.
  Run: the same sensitivity runs (runs/residual, attempt 7).

A bias with a self-gated MOS resistor had a zero-current operating point
  Beta multipliers whose resistor was a low-vt MOS in triode gated by the bias's own diode node, NMOS and PMOS, landed in their zero-current state in the operating point at tt, ss_cold and fs, with every start-up variant tried. The decision, offset and model decks start from the operating point, so the comparator would be dead there. The bias keeps its poly resistor, and its current is lowest at ss and 0 °C rather than largest (signoff/pending).
  Run: operating points of the bias alone at tt, ss_cold and fs_1v4_cold_rchigh, schematic (runs/residual, attempt 6).

The bias's replica tracked the tail only with 2/0.5 members
  A stack of 0.42/0.5 devices gave 7.3 µA of tail at fs against 14 µA at ss, and members of L = 2.5 or more, or of W = 1 or less at L = 0.5, spread the tail current by 1.38 to 2.1 over the corners against a stack of forty 2/0.5. Those forty-device stacks cost every whole-macro deck about 936 circuit equations, and the decision bench, which holds two biases, took 128 s against 47 s without them. Stacks of eight 0.8/0.99, inside the tail's own length bin, spread by 1.14 and cut the monitor at tt from 382 s to 344 s of CPU. Their resistor was shortened to about 0.77 MΩ, because with 0.96 MΩ the drawn comparator decided in 10.70 ns at ss_cold and 0 °C.
  Run: operating points over the corners (scratch), decision at ss_cold on the drawn cell and the monitor at tt (signoff sim), runs/residual, attempts 6 and 9.

The comparator's noise was above 0.2 mV
  The cmpnoise estimate, .noise of the pair at its integration point over the window that its integration time sets, reads 232 µV at tt, 200 µV at ss_cold and 268 µV at ff_hot, so a single last decision near the threshold can go either way. Bits 1 and 0 of the search are each the majority of three firings, which adds four cycles to the start-up, and the logic testbench around the model shows that one flipped firing of either bit leaves the code alone.
  Run: cmpnoise at tt, ss_cold and ff_hot (signoff sim at commit 26b4b1b, drawn comparator), and the logic testbenches in Icarus.

The macro's supply current went over 3 µA
  supply_current read 3.235 µA at tt. The reference's wider M3 adds about 0.18 µA, C_A's eight more units about 0.13 µA, and the new comparator, latch and bias about 0.41 µA, with 58 fF of wiring on its four fast nets. This is not mended (signoff/pending).
  Run: power at tt (signoff sim at commit 29bfc7f), and on the comparator's own branch.

Power-up
--------

The comparator's bias stayed off after a supply ramp with PD low
  With PD low from power-up, neither XMSR nor XMSC drove KICK, the gate of the start-up device, and the ramp carried it up with VDD through XMSB's gate and XMSC's drain junction. The bias then started only by leakage. 100 µs after any ramp at 0 °C PB had not settled, and the whole macro at tt ended its search at code −31 with FLAG low at 1.50 V. A 4 µm by 4 µm MIM capacitor from KICK to VSS now holds it within 87 mV of VSS through 1 µs and 5 µs ramps at the four crossings where KICK was read, and PB settles within 33.5 µs of the ramp's end at every corner, temperature and crossing.
  Run: biasstart at every corner, temperature and crossing, and powerup at tt (signoff sim at commits fe7b4e9 and 5709890; biasstart with the bias's schematic and the extracted comparator, powerup with the comparator, latch and DAC extracted and the other blocks schematic), runs/biasstart.
