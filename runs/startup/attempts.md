# Start-up stretch attempts

startup_stretch asks for 20 us from EN to the first valid calibrated decision. The present circuit takes 80.8 us at every corner, because the logic waits N_WAIT = 72 cycles, which is 1.5 times the slowest reference settling (47.5 us at fs, 1.4 V, 0 C, cap high). 20 us needs N_WAIT of about 11, so the reference would have to settle within about 7.3 us at every corner and crossing.

Each attempt adds a boost to a copy of ref3t that is on only for the first part of the wait, behind the header that PD opens, and runs the refstart deck with the wait load at the three corners of the specification and the two slowest crossings. The figures are refstart's settle_us (schematic of ref3t and scdiv, comparator and trim DAC as the kit's devices in the deck). The start-up column is an estimate, not a monitor run: N_WAIT = 1.5 times the worst settling, rounded up, plus the 8.8 us of synchroniser, search and clock phase that the monitor shows at N_WAIT = 72.

| Attempt | Boost | tt | ss_cold | ff_hot | fs_1v4_cold_rchigh | ss_1v4_cold_rclow | Worst overshoot mV | N_WAIT | Start-up estimate us |
|---|---|---|---|---|---|---|---|---|---|
| present circuit | none | 2.79 | 19.14 | 0.45 | 47.51 | 15.90 | | 72 | 80.8 (monitor) |
| 1 | PMOS 0.42/20 from the header into VG, on for 4 us | 5.16 | 14.11 | 4.16 | 31.26 | 11.07 | 4.9 | 47 | 55.8 |
| 2 | native nfet_03v3_nvt 25/0.5 beside M3, on for 5 us | 6.31 | 11.98 | 5.20 | 22.77 | 11.31 | 21.4 | 35 | 43.8 |
| 3 | as attempt 2, on for 2 us | 3.31 | 8.98 | 2.20 | 19.77 | 8.31 | 21.4 | 30 | 38.8 |

Settling in us from PD release to within 0.5 mV of the final VREF.

- A boost that carries enough current to charge C_REF, C_X and C_H quickly also lifts VREF, by 10 mV to 21 mV with the native device, because the reference's output rises with its current. After the boost stops, that excess drains through M1 at the weak corner's own current, which takes about 18 us at fs and 0 C whatever the boost's length (attempts 2 and 3 differ by the 3 us of boost alone).
- The PMOS boost lifts VREF less, but its current falls with VDD at 1.4 V and its share at fs and 0 C leaves 31 us.
- None reaches 7.3 us at fs and 0 C, so none went into the macro, which would also need a boost register in the logic. The best, attempt 3, would give about 38.8 us. The row stays printed with the present 80.8 us.
- A shorter wait from a settle detector would need a comparator that resolves 0.5 mV on a reference of 142 mV during the wait, which the macro's one comparator cannot do while X and INN are tied to VREF. A synchroniser of one flip-flop instead of two saves 1 us and gives up the metastability margin of the reset release. Neither was simulated.

# Wider M3 for the larger wait load

C_X grew to 1.78 pF and C_H to 1.74 pF to hold the capacitor corner's move of the trip, and refstart at fs_1v4_cold_rchigh went from 47.5 us to 67.98 us. N_WAIT = 72 covers 48 us with half again as margin, so the settling has to come back to 48 us or less at every corner and crossing. Both the slew and the final approach at the weak corner go as the load's capacitance over M3's current, so we gave the native stack more width and kept it on all the time. The native device is weakest at fs because the kit's fs corner raises its threshold by about 58 mV (delvto from sw_vth0 of nfet_01v8_nat), so M3 carries only 18 nA at 1.4 V and 0 C against 306 nA at tt.

## Width of M3

All four stack members take the same width. Figures are refstart at fs_1v4_cold_rchigh and at tt, with M1 still at W = 200.

| M3 W (um) | fs settle_us | fs ref_on_na | tt ref_on_na | tt vref_final_mv |
|---|---|---|---|---|
| 25 (present) | 67.98 | 18.32 | 305.5 | 143.76 |
| 35 | 51.08 | 24.49 | | |
| 40 | 45.57 | 27.47 | 459.0 | 144.59 |
| 42 | 43.74 | 28.65 | 478.7 | 144.67 |
| 44 | 42.08 | 29.81 | 498.4 | 144.76 |
| 45 | 41.29 | 30.39 | 508.2 | 144.80 |

The settling time falls as 1/I, as expected. We took W = 42, which leaves about 9% of margin below 48 us and adds 175 nA at tt.

VREF does follow the current, though. In weak inversion it moves by (n1/n2 − 1)·Ut per e-fold of current, and n1 and n2 differ by process. At W = 42 and M1 W = 200 the refsweep read +0.91 mV at tt and 27 C, +1.6 mV to +2.1 mV at ss and +0.05 mV to +0.10 mV at ff. Because k was set on the tt VREF, M1 goes from W = 200 to W = 206, which lowers VREF by 0.8 mV to 0.95 mV at every corner and returns tt to within 0.07 mV. The part that depends on the process stays. VREF now rises by 0.8 mV to 1.0 mV at ss and falls by 0.6 mV to 0.9 mV at ff.

## VREF before and after

From `make refsweep` (schematic of ref3t alone, passives following the process, 1.8 V unless given). The margins are Vth − Vgs of M1 and M2.

| Process | Temp (C) | VDD (V) | VREF before (mV) | VREF after (mV) | I(M3) before (nA) | I(M3) after (nA) | M1 margin after (mV) | M2 margin after (mV) |
|---|---|---|---|---|---|---|---|---|
| ss | 0 | 1.8 | 142.24 | 143.03 | 48.89 | 76.51 | 340.2 | 286.5 |
| ss | 27 | 1.8 | 142.85 | 143.71 | 141.6 | 222.0 | 322.2 | 268.7 |
| ss | 85 | 1.8 | 143.64 | 144.67 | 755.7 | 1188 | 286.3 | 232.7 |
| tt | 0 | 1.8 | 143.67 | 143.73 | 117.5 | 184.5 | 321.0 | 260.7 |
| tt | 27 | 1.8 | 143.76 | 143.83 | 305.5 | 480.6 | 305.9 | 243.6 |
| tt | 85 | 1.8 | 143.42 | 143.47 | 1367 | 2159 | 276.3 | 209.3 |
| ff | 0 | 1.8 | 141.42 | 140.79 | 274.2 | 432.1 | 308.2 | 235.4 |
| ff | 27 | 1.8 | 142.03 | 141.34 | 637.5 | 1006 | 295.2 | 219.3 |
| ff | 85 | 1.8 | 142.27 | 141.37 | 2389 | 3787 | 270.7 | 187.0 |
| ff | 85 | 1.95 | 142.27 | 141.37 | 2406 | 3815 | 270.4 | 186.7 |

The spread over the nine points at 1.8 V grows from 2.34 mV to 3.88 mV (the tool's vref_spread_pct from 0.81 to 1.35). M1 and M2 stay in weak inversion at ff, 85 C and 1.95 V, with 270 mV and 187 mV of margin against 288 mV and 205 mV before. Scaled by C_X/C_A of about 11.3, the trip would move by about +9 mV at ss_cold, −10 mV at ff_hot and +1 mV at tt. These trip figures are estimates, because no monitor run was made at those corners.

## Start-up, noise and current

refstart and refnoise at the three corners at 0, 27 and 85 C, and refstart at every crossing. The header still cuts M3 in power-down: ref_pd_na reads 0.0014 nA to 0.0038 nA at every corner and crossing, the same as before.

| Corner | settle_us before | settle_us after | VREF after (mV) | ref_on_na before | ref_on_na after | vn_uv before | vn_uv after |
|---|---|---|---|---|---|---|---|
| tt, 0 C | 9.64 | 6.17 | 143.73 | 117.5 | 184.6 | 68.37 | 67.58 |
| tt, 27 C | 4.02 | 2.57 | 143.83 | 305.5 | 480.6 | | |
| tt, 85 C | 1.03 | 0.66 | 143.47 | 1367 | 2159 | 77.29 | 78.02 |
| ss_cold, 0 C | 27.35 | 17.61 | 142.96 | 47.88 | 74.88 | 65.50 | 64.79 |
| ss_cold, 27 C | 10.29 | 6.62 | 143.62 | 138.6 | 217.4 | | |
| ss_cold, 85 C | 2.27 | 1.46 | 144.55 | 737.4 | 1158 | 72.38 | 72.39 |
| ff_hot, 0 C | 3.48 | 2.21 | 140.79 | 275.8 | 434.6 | 71.63 | 70.94 |
| ff_hot, 27 C | 1.61 | 1.02 | 141.34 | 641.3 | 1013 | | |
| ff_hot, 85 C | 0.49 | 0.31 | 141.37 | 2406 | 3815 | 83.91 | 84.49 |
| ff_1v4_hot_rclow | 0.51 | 0.32 | 141.36 | 2325 | 3679 | | |
| ff_1v4_cold | 4.02 | 2.56 | 140.78 | 268.4 | 422.7 | | |
| ss_1v95_cold | 23.93 | 15.38 | 143.05 | 49.17 | 76.95 | | |
| ss_1v4_cold_rclow | 22.00 | 14.15 | 142.96 | 47.88 | 74.88 | | |
| ff_1v95_hot_rchigh | 0.63 | 0.40 | 141.37 | 2406 | 3815 | | |
| sf_1v4_cold | 1.96 | 1.26 | 141.66 | 590.4 | 928.2 | | |
| fs_1v4_cold_rchigh | 67.98 | 43.52 | 145.50 | 18.32 | 28.77 | | |

The slowest settling is now 43.52 us at fs_1v4_cold_rchigh, and N_WAIT = 72 is 1.65 times that. The next slowest is 17.61 us at ss_cold. Noise is unchanged within 0.8 uV, because it is set by C_REF and not by M3. The reference draws 480.6 nA at tt against 305.5 nA, 175 nA more. At ff, 85 C and 1.95 V the header passes 3.8 uA with 32 mV across it.

The monitor at fs_1v4_cold_rchigh (no mismatch) gives the same start-up, because READY still comes after the 72 cycles of the wait. VREF now settles well inside the wait.

| Figure | Before (W = 25, M1 W = 200) | After (W = 42, M1 W = 206) |
|---|---|---|
| startup_us | 80.803 | 80.803 |
| vref_settle_us | 68.3 | 43.3 |
| n_wait | 72 | 72 |
| vref_ready_mv | −0.136 | −0.093 |
| vref_fire_mv | 1.834 | 1.901 |
| trip_v | 1.6385 | 1.6385 |
| wrong_decisions | 0 | 0 |

The power run was not repeated, so the macro's average and power-down currents are not measured with the new reference. From refstart, the reference adds 175 nA at tt and nothing in power-down.
