Design review
=============

The findings below come from hand calculation on the plan before any block was designed (DR1 to DR10), from a reading of the fixed plan (DR11 to DR14), and from a later reading of the plan and the specification (R2-1, R2-2). None of them was simulated when it was found. Each row names the circuit, logic or bench that answers it in this tree.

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
     - After the wake the monitor holds 1.80 V and counts a high FLAG as wrong, starts the 1 mV per clock ramp at 1.75 V, and counts a FLAG already set at the ramp start as wrong with no trip point.
     - monitor at every corner with the project's row ramp_start_clear, measurement tests of the monitor script (trip at 1.74 V and 1.78 V, FLAG stuck high and low)
   * - R2-2
     - READY rose one cycle before FLAG held its first normal decision, so a wake at 1.40 V showed READY with FLAG low.
     - serious
     - READY rises on the same clock edge that loads the first normal decision into FLAG.
     - logic testbench (FLAG checked at READY on both sides of the trip), the project's row ready_flag_valid on the monitor at every corner (ss_cold wakes at 1.40 V, where READY and FLAG rise together at 87.0 µs in the CI run of commit 32dd7b1, schematic), measurement tests with FLAG one cycle late after READY
