Design review
=============

The findings below come from hand calculation on the plan before any block was designed (DR1 to DR10), from a reading of the fixed plan (DR11 to DR14), and from a later reading of the plan and the specification (R2-1, R2-2). None of them was simulated when it was found. The third and fourth readings (R3-P1 to R3-P5, R4-1 to R4-5) were also done by hand, on the plan and the first circuit. The cases R3-1 to R3-12 come from a reading of the first circuit's netlists and waveforms at tt and ss_cold and from each block's shortest bench at seven crossings, so they were simulated. The fifth reading (R5-1 to R5-6) was done by hand on the plan for holding the calibration from the wake to the trip and for the divider ratio against the capacitor corner. R6-1 comes from a simulated power-up of the whole macro with PD held low (powerup at commit fe7b4e9, comparator, latch and DAC extracted, the other blocks schematic), and R6-2 from a reading of the logic's reset. Each row names the circuit, logic or bench that answers it in this tree.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - One bridge node reset to VSS is driven below VSS by negative codes, its reset switch conducts and the negative span collapses at ff and 85 °C.
     - serious
     - Two bridge nodes in the trim DAC. BP is reset to VSS and its plates step up, BN is reset to VDD and its plates step down.
     - trim bench, ``bp_min_v``, ``bp_max_v``, ``bn_min_v`` and ``bn_max_v`` at every corner
   * - DR2
     - With codes from −32 to +31 the positive span is 58.9 mV at 1.4 V.
     - serious
     - 31 LSB on each side and an LSB of at least 2.0 mV at 1.4 V.
     - trim_span at every corner
   * - DR3
     - A half-LSB step that moves with the search leaves the residual between 0.5 and 1.5 LSB.
     - serious
     - The sign cycle runs at zero shift without the half step. In the magnitude cycles a trial bit is kept when DEC equals the sign, and the 1-unit half plate moves X against the active array.
     - logic testbench (offset stepped over ±31 LSB in eighths, residual within ±½ LSB), residual_offset over 10 mismatch samples
   * - DR4
     - X sits at VSS before calibration, so the first calibration reset pulls VREF down by 77 mV and the search runs on a moving reference. The rest pattern of negative codes followed TRIM.
     - serious
     - X and INN sit on VREF for the whole wait. The rest pattern of every plate is independent of the code.
     - monitor ``vref_ready_mv`` (VREF at the last clock rise of the search minus its settled value), offset bench with the real reference on both inputs
   * - DR5
     - The reference does not settle in time at ss and 0 °C with 2 pF of C_REF.
     - serious
     - C_REF near 0.5 pF, M3 sized for at least 8 nA at ss and 0 °C, N_WAIT from refstart with C_X and C_H attached and half again as margin.
     - reference_startup and startup at ss_cold, monitor ``n_wait``
   * - DR6
     - A VREF of 200 mV to 260 mV is mostly PTAT and spans ±12% over temperature.
     - serious
     - Device types, lengths and VREF chosen from a sweep over ss, tt and ff at 0, 27 and 85 °C, near the zero-TC point.
     - ``make refsweep`` with its table under runs/refsweep, trip_point at 0 and 85 °C
   * - DR7
     - The bench clock keeps toggling the flip-flops in power-down.
     - serious
     - CLK enters through sky130_fd_sc_hd__dlclkp_1 enabled by EN and not PD.
     - power bench with CLK running through power-down, powerdown_current
   * - DR8
     - A whole-circuit run with the logic as gates takes 10 to 30 minutes.
     - serious for CI
     - The monitor and offset decks run the RTL in Icarus through d_cosim behind kit buffers. Only the power deck keeps the gates.
     - CPU time of the ten-cycle slice and of one monitor run (atimon, Run times)
   * - DR9
     - The trim shift scales with VDD, so an offset calibrated at 1.95 V moves the trip by 1.1%.
     - minor
     - The plan sizes the input pair for σ(Vos) of 3 mV or less; the first cut reaches 7.5 mV at tt over ten samples, and the trip spread stretch goal is missed with σ 24.0 mV over 8 samples (both in the CI run of commit 32dd7b1, schematic). Both are on the pending list. Periodic recalibration is left as a later mode.
     - trip_sigma and trip_spread over 8 mismatch samples
   * - DR10
     - The X-to-VREF switch injects charge into VREF in calibration only.
     - minor
     - A dummy beside the VREF switch moves in normal mode.
     - offset bench at ff_hot with the real reference
   * - DR11
     - Kickback of the input pair shifts VREF at every firing in normal mode.
     - serious
     - INN is a copy of VREF held on C_H, reconnected only with PH_RST.
     - monitor ``vref_fire_mv`` (VREF at each firing in the 1.80 V hold minus its settled value), trip_point at ss_cold
   * - DR12
     - With 1 pF of C_REF and 8 nA, wait, search and synchroniser take about 114 µs.
     - serious
     - Target settle_us of 55 µs with C_REF, C_X and C_H attached.
     - reference_startup and startup at ss_cold, monitor ``n_wait``
   * - DR13
     - Eight locked figures had no bench.
     - minor
     - Model, logic and flow command benches carry them. They are not built yet and stand in signoff/pending.
     - signoff run
   * - DR14
     - The span was checked at 1.4 V only with high capacitance.
     - minor
     - The trim bench runs at the corner's supply and at 1.4 V at every corner.
     - trim bench, ``span_mv`` and ``lsb_mv_1v4``
   * - R2-1
     - The monitor ramp started at 1.70 V inside the pass window, so a macro that trips at 1.75 V passed, and a FLAG stuck high gave no wrong decision at ss_cold.
     - serious
     - After the wake the monitor holds 1.80 V and counts a high FLAG as wrong, starts the ramp at 1.75 V (5 mV per clock down to 1.70 V, just below the top of the trip window, then 1 mV per clock), and counts a FLAG already set at the ramp start as wrong with no trip point.
     - monitor at every corner with the project's row ramp_start_clear, measurement tests of the monitor script (trip at 1.74 V and 1.78 V, FLAG stuck high and low)
   * - R2-2
     - READY rose one cycle before FLAG held its first normal decision, so a wake at 1.40 V showed READY with FLAG low.
     - serious
     - READY rises on the same clock edge that loads the first normal decision into FLAG.
     - logic testbench (FLAG checked at READY on both sides of the trip), the project's row ready_flag_valid on the monitor at every corner (ss_cold wakes at 1.40 V, where READY and FLAG rise together at 87.0 µs in the CI run of commit 32dd7b1, schematic), measurement tests with FLAG one cycle late after READY
   * - R3-1
     - The residual was taken from calibration-connection decisions, while the normal-mode threshold differed by 0.22 mV at tt and 1.46 mV at ss_cold.
     - serious
     - The offset bench wakes with the search in the loop, then moves VDD to 1.62 V and ramps X in both connections. C_A's plate now sits at VDD through every evaluation in both connections, which took the gap from −0.41 mV to +0.03 mV at tt and from −0.33 mV to +0.01 mV at ss_cold (the tail state and X's settling were ruled out first). The residual in the normal connection now also carries the comparator's offset change between the wake supply and 1.62 V, which the search cannot see, and residual_offset is missed (signoff/pending). Four attempts at a tail that holds the pair's current against VDD are recorded in runs/residual; none reached the macro.
     - offset bench ``residual_mv`` and ``mode_gap_mv`` at every corner, residual_offset on 10 samples at tt, ss_cold and ff_hot
   * - R3-2
     - When PH_RST closed, the comparator's TAIL still sat near 1.15 V, and VREF stepped by +1.5 mV at tt. The VREF dummy MN8 took about twice MN7's share of channel charge.
     - serious
     - The in-phase VREF dummy was replaced by anti-phase dummies of half the size of each switch on VREF, and the X, INN and VREF switches are 0.84 µm. VREF now steps +0.71 mV at tt when PH_RST closes and is back within 0.06 mV when the hold opens. INN still sits about 1.3 mV above VREF when the hold closes, because the comparator's TAIL is left high, which no row sees yet. The first normal-mode cycles after calibration hold INN up to 0.27 mV low at ss_cold while VREF recovers from the change of connection (0.06 mV by the fifth cycle; offset bench in the CI run of commit 17dcfe2, comparator, latch and DAC extracted, the other blocks schematic); the row reads the normal search, which starts six cycles after the change, and that first-cycle error is not mended (Design failures).
     - offset bench ``vref_hold_mv``, the project's row vref_hold at every corner
   * - R3-3
     - The plan's contributors explained 16.9 mV of the 24 mV trip sigma at tt, and the ss_cold trip sat 17 mV lower than its VREF explained.
     - serious
     - Each contributor is measured from its block's own mismatch run by ``make spread`` (runs/spread). VREF was the largest term (0.97 mV, 10.8 mV at VDD, over 30 refstart samples at tt), so M1 and M2 have twice the width (0.68 mV, 7.6 mV at VDD). The divider ratio's term is 0.045%, about 0.7 mV at VDD over ten samples, not the 7.3 mV that the plan computed from a mismatch figure ten times the kit's model (Design failures). The ss_cold shift comes from the divider: k is 0.0886 at tt, 0.0896 at ss_cold and 0.0872 at ff_hot on the drawn blocks, because the cap corner moves the MIM units but not the gate, junction and wiring capacitance on X, so a high cap corner raises k by 1.1% and lowers the trip by about 18 mV. The first of the three attempts toward 13.5 mV is the reference's area, after which the trip sigma over 8 samples at tt is 16.0 mV (CI run of commit 7a03a55). Over 30 samples at reltol = 1e-4 it is 12.3 mV at tt, 15.4 mV at ss_cold and 13.3 mV at ff_hot (``make spread`` at commit 52e0139). The contributors table's residual column is the rms of a magnitude and overlaps the others, so it does not yet locate the rest (runs/spread/run.txt, signoff/pending).
     - ``make spread`` (runs/spread), trip_sigma and trip_spread (stretch rows)
   * - R3-4
     - The comparator's raw offset had a sigma of 7.5 mV at tt and 17 mV at ff_hot.
     - serious
     - A threshold shift on one device at a time showed the latch NMOS M5 and M6 as the largest term at ff_hot (9.9 mV of 10.3 mV). The kit draws no beta mismatch, so the beta term weighs nothing in a sampled run. M5 and M6 are now low-threshold 2/1, the tail 5 µm. The comparator alone has an offset sigma of 3.66 mV at tt, 2.56 mV at ss_cold and 4.63 mV at ff_hot over 30 samples, extracted (5.35 mV at ff_hot on the schematic). In the loop, raw_offset has a sigma of 2.07 mV, 2.18 mV and 2.20 mV over ten samples (CI run of commit 7a03a55).
     - raw_offset at every corner, decision_time at ss_cold at 0 °C and 85 °C, supply_current
   * - R3-5
     - The shift is a fraction of VDD, so a code set at a wake of 1.95 V leaves 17% of the raw offset at the trip, and the worst landed sample put the trip outside ±5% with its residual met.
     - serious
     - The offset bench prints ``scaling_mv`` beside the residual. The comparator's in-loop offset sigma is now about 2.2 mV at every corner, and the bound of 81 mV on the nominal trip error plus the 4σ offset scaling holds at every corner and crossing, 74.7 mV at worst for a 1.95 V wake at ss and 0 °C (runs/spread/bound.md). The worst-offset seed could not be carried from the offset bench to the monitor, because the two decks draw their mismatch in a different order, so the monitor was run on ten samples of its own instead.
     - offset bench ``scaling_mv``, runs/spread
   * - R3-6
     - DP and DN dipped to −0.82 V at tt about 0.8 ns after CLKC rose, every cycle.
     - serious
     - The drain share of the pair's channel charge landed on DP and DN after MR1 and MR2 had released. MR1 and MR2 now take a delayed reset clock and hold DP and DN at VSS until the channel has formed. The lowest DP and DN voltage is −0.158 V on the extracted comparator (ff_hot, 85 °C).
     - decision bench ``dpdn_min_v``, the project's row dpdn_floor at every corner
   * - R3-7
     - The latch output was unloaded in the decision bench. 12 fF moved the ss_cold decision from 5.07 ns to 5.47 ns.
     - minor
     - Q drives the four gates that DEC drives in the synthesised logic (mux2_1, xnor2_1, xor2_1, nand2_1), extracted, and the 10 fF wire estimate. The loaded schematic decides in 4.62 ns at ss_cold and 0 °C, the extracted cell in 8.96 ns.
     - decision_time at every corner and temperature
   * - R3-8
     - The clock gate, the buffers and the synthesised logic had no junction areas, so the power rows and the clock edges were optimistic by an unmeasured amount.
     - serious
     - Every kit cell that the cells, benches and logic use is simulated from the kit's layout, extracted (``parasitics = "c"``, listed by tools/kitcells.tcl). The average current at tt rose from 1.51 µA to 1.98 µA and the power-down current from 12.1 nA to 20.3 nA.
     - power at tt before and after (runs/power), supply_current and powerdown_current
   * - R3-9
     - One offset sample read −6.5 mV to −9.1 mV at the default tolerance.
     - minor
     - At tt, seed 1, the residual read 1.557 mV at reltol = 1e-4 and 0.014 mV at the default, a move of about 4 mV at the comparator input. The decision deck sets reltol = 1e-4 itself, and the offset deck from 75 µs on, before the first firing (the same figures to the microvolt as reltol = 1e-4 throughout, on the tree of commit 52e0139). The monitor keeps the default for its run time. Its nominal trip point at tt read 1.6185 V at both tolerances, on the ramp's 1 mV steps.
     - offset at one seed at the default tolerance and at reltol = 1e-4
   * - R3-10
     - CI took 39 and 41 minutes, with the 1234 s power run ending last.
     - serious
     - The power run's normal-mode window is 20 cycles instead of 100, which read 0.47% lower. Every configuration runs in ``make test``, the small ones beside the whole macro. The offset deck runs its wait at the default tolerance and the monitor's ramp steps 5 mV per clock above the trip window, with the same figures. CI took 2563 s in the CI run of commit 7a03a55 and 2086 s in that of commit 7e24195. The offset bench then found each threshold by a search of 13 firings instead of a ramp of 48, and the model bench runs its two decks side by side, but with the model, the flow and three planted faults added CI took 2050 s in the CI run of commit 144fe05, still over 30 minutes (signoff/pending).
     - runs/power, the CI log's closing time
   * - R3-11
     - The normal-mode ramp of the offset bench did not have to cross the threshold by a known margin.
     - minor
     - Each search of the offset bench first tries the lowest and the highest point of its span (about 25.6 mV either side of the rest point), then approximates the flip in steps down to 0.1 mV, and then tries the step above its result and the result again. The script fails when DEC never changes on a search, when a high decision lies at or above a low one (so a decision that misled the search shows), when the flip is bracketed more widely than 0.3 mV, or when the search reaches less than 10 mV beyond its threshold on either side. Until commit 8b82c56 each was a ramp of 48 cycles, from about 22 mV below the rest point at 1.5 mV and then 0.1 mV per cycle.
     - measurement tests of the offset script
   * - R3-12
     - At fs, 1.4 V and 0 °C with res and cap high the reference carried 5.67 nA and settled in 125.4 µs, and startup_us counted only cycles to READY.
     - serious
     - M3 was made W = 25, 18.3 nA there, settling in 47.4 µs with the whole wait load (47.5 µs in the CI run of commit 7a03a55, with the drawn blocks), and N_WAIT 72 cycles, 1.5 times that. When C_X and C_H grew for R5-3 the settling went to 68 µs, and M3 is now W = 42 (28.8 nA), settling in 43.5 µs (refstart at fs_1v4_cold_rchigh, signoff sim at commit 76aa19d, schematic reference). startup_us is the later of READY, VREF within 0.5 mV of its settled value and the comparator's bias settled. No boost was needed.
     - reference_startup and startup at fs_1v4_cold_rchigh in signoff/crossings.toml, ``make crossings`` (runs/crossings)
   * - R3-P1
     - The divider ratio's mismatch was budgeted 2.5 times too small, from 2.8%/√(W·L) per unit.
     - serious
     - Measured instead. The kit's model gives 0.47%/√(W·L), and the ratio's sigma is 0.045% over ten samples at tt, so the unit size stays.
     - ratio bench with mismatch samples, ``make spread``
   * - R3-P2
     - A current-limiting tail could not reach 3 mV and would break decision_time.
     - serious
     - For the raw offset none was needed: the largest term was the latch NMOS threshold, which area and a low-threshold device served (R3-4). For the residual's supply dependence a tail at a fixed gate-source voltage was tried from an ideal source (runs/residual): a long tail held the offset within 0.03 mV between 1.62 V and 1.95 V but took 15.7 ns or more to decide at ss_cold and 0 °C on the schematic, as this finding foresaw.
     - decision_time at ss_cold at 0 °C and 85 °C, raw_offset at every corner
   * - R3-P3
     - The noise tool and refnoise integrated different quantities.
     - serious
     - Not built in this tree. The noise tool and the refnoise integration to 100·f_P stand in signoff/pending.
     - none yet
   * - R3-P4
     - The spread was quoted from 8 samples, whose 95% interval of sigma is 0.66 to 2.03 times the estimate.
     - serious
     - ``make spread`` runs 30 samples at tt, ss_cold and ff_hot at reltol = 1e-4 and prints sigma with its chi-square interval.
     - ``make spread`` (runs/spread), measurement tests of tools/spread.tcl
   * - R3-P5
     - CI would move further past 30 minutes with the layout checks and two analog configurations.
     - serious
     - As R3-10.
     - the CI log's closing time
   * - R4-1
     - The gap between the two connections (1.46 mV at ss_cold) added to a quantisation error of ±½ LSB puts the residual between 0.34 mV and 2.58 mV.
     - serious
     - The gap's cause was removed (R3-1). Over ten samples at each corner the gap stays within −0.128 mV to +0.056 mV (CI run of commit 7a03a55), held as the project's row mode_gap. The residual is still missed, for the offset's supply dependence and the drawn DAC's larger LSB (signoff/pending).
     - ``mode_gap_mv`` and residual_offset at every corner on every sample
   * - R4-2
     - startup_us read 84.8 µs while VREF was still 6.4 mV short at fs, 1.4 V and 0 °C.
     - serious
     - As R3-12. The fs crossing's VREF settles at 49.3 µs after EN and READY rises at 80.8 µs.
     - startup at every corner and at fs_1v4_cold_rchigh
   * - R4-3
     - A boost enabled by RUN low would also run in power-down.
     - serious if chosen
     - No boost is used. M3 carries the start-up current itself.
     - powerdown_current, reference_startup
   * - R4-4
     - A 1.95 V wake at ss and 0 °C leaves 19.3% of the offset at the trip, so a −20 mV sample trips at 1.530 V.
     - serious
     - Not closed. The nominal trip there is 1.5645 V, 55.5 mV low, and one of the mismatch samples woken at 1.95 V at ss, 0 °C and cap high tripped at 1.5365 V, below the 1.539 V window with two wrong decisions (runs/spread/bound.md). At nominal devices the extracted comparator alone moves by 1.06 mV between 1.95 V and 1.62 V at ss_cold (11.8 mV at VDD), the cause of R3-1's residual, and the ss shift is not removed yet (signoff/pending).
     - runs/spread
   * - R4-5
     - Area alone cannot bring the offset sigma to 5 mV at ff_hot within the current and kick budgets.
     - serious
     - As R3-4. The pair keeps its area, so its kick on C_H is unchanged (47.8 mV on 1 pF in the decision bench). The drawn comparator and latch draw about 0.58 µA at 1 MS/s, over their 0.25 µA share, which stands in signoff/pending.
     - raw_offset at every corner, supply_current, decision_time at ss_cold at 0 °C and 85 °C
   * - R5-1
     - At a 1.95 V wake the draft residual budget left no room for the LSB, and the trim bench and the DAC's own bench read 75.4 mV and 70.7 mV of span for the same extracted DAC.
     - serious
     - One trim deck for both configurations, loading the DAC with the macro's own divider, phases and comparator in reset (the old block bench loaded X with a 12/1 pair in full inversion and read 4.4 mV less). An LSB of 2.0 mV at 1.4 V, the largest code step within 2% of the mean and the half plates within 1%, after the bit routes were redrawn (bit 0 had stepped 11% to 16% heavy from the bottom-plate routes' coupling to the bridges).
     - trim_span in both configurations; ``step_max_ratio``, ``half_ratio_min`` and ``half_ratio_max`` as rows of signoff/trimdac.toml
   * - R5-2
     - A smaller pair takes the tail out of saturation at ss_cold: at 1.4 V the source switch, a saturated tail and the 12/1 pair share 1.26 V.
     - serious
     - The input pair is low-vt 12/1, because a regular pair of any W/L sits about 1.1 V above its 0.14 V inputs at ss and 0 °C. The tail is a 60/0.5 current source on PB from a beta multiplier of its own (cmpbias), switched at its source by a 20/0.15 PMOS, so PB carries no gate charge per cycle. The drawn cell decides in 9.33 ns at ss_cold and 0 °C with the tail 0.25 V from leaving saturation (decision, signoff sim at commit 25b2521), and the schematic drift over ten ff_hot samples is −0.146 mV to +0.208 mV. Not closed: the compact redraw (58.1 fF of wiring on the four nets against 40 fF), the drift of the drawn cell (−0.38 mV to −0.58 mV on three ff_hot samples with the earlier bias) and a bias that is largest at ss and 0 °C (signoff/pending).
     - decision at every corner with ``tail_margin_v`` (row tail_margin at ss_cold, rows decision_crossings and tail_margin_crossings at sf and fs), cmpoffset ``drift_mv``, residual_offset
   * - R5-3
     - The capacitor corner moved the trip by −19 mV and +24 mV at tt, from about 61 fF of capacitance on X that is not MIM.
     - serious
     - C_A grew to 17 units and C_B was re-centred, and the ratio bench prints the non-MIM share and the trip shift. Not closed: the twelve series units a side that the larger C_X needs in the trim DAC bring their own wiring to X, and the shift reads −12.7 mV and +16.4 mV (signoff/pending).
     - ratio bench, rows cap_corner_shift and cap_corner_trip in signoff/crossings.toml
   * - R5-4
     - The noiseless residual row cannot see comparator noise of 0.3 mV to 0.5 mV at 85 °C.
     - serious
     - An estimate from .noise of the pair at its integration point, over the bandwidth that the integration time sets, in the cmpnoise bench: 232 µV at tt, 200 µV at ss_cold and 268 µV at ff_hot (signoff sim at commit 26b4b1b, drawn comparator, an estimate). It is above 0.2 mV, so bits 1 and 0 are each decided by the majority of three firings in the RTL, which the model runs unchanged, and start-up grows by four cycles.
     - cmpnoise at tt, ss_cold and ff_hot, the logic testbenches (flipped firings), startup
   * - R5-5
     - CI took 1954 s with 13,600 s of user CPU, and the new bias adds to every deck that holds the comparator.
     - serious
     - The offset bench starts from a settled reference with a twelve-cycle wait, READY and FLAG are read without kit buffers, the divider's planted fault runs on the ratio bench instead of the model bench, and the comparator's drift is a printed figure rather than a CI row. Not closed: the new comparator made each whole-macro run slower, and CI took 2122 s with 15,613 s of user CPU (CI run of commit 9477682, signoff/pending).
     - the CI log's closing time and user CPU
   * - R5-6
     - The comparator's current line was short.
     - minor
     - The line is 0.6 µA. Not closed: the comparator, latch and bias took about 0.41 µA more than the switched-tail cell, which already took 0.58 µA, and the macro reads over 3 µA at tt with the wider reference and the larger C_A (signoff/pending).
     - supply_current
   * - R6-1
     - A supply ramp with PD low left the comparator's bias off past the wait, so the search ended at code −31.
     - serious
     - A MIM capacitor holds the start-up gate KICK near VSS through the ramp.
     - bias_startup, bias_startup_crossings, powerup_flag
   * - R6-2
     - EN tied high with PD low never resets the logic.
     - serious
     - The datasheet asks for EN low or PD high while VDD comes up.
     - the datasheet's pin table
