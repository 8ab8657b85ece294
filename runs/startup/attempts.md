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
