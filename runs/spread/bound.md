Trip bound at every corner and crossing

The bound |nominal trip error| + 4 sigma(Vos) |1 - V_trip/V_wake| C_X/C_A must stay at or below 81 mV. The nominal trip points are from the CI run of commit 7a03a55, from `make crossings` on the same circuit (runs/crossings), and from a lead run of the monitor at ss_cold woken at 1.95 V (`signoff sim signoff/atimon.toml monitor --corner ss_cold --at vdd=1.95 --samples 10`, 2026-12-25, same circuit). sigma(Vos) is the sigma of raw_mv over the ten offset samples of that CI run at 1.62 V (tt 2.07 mV, ss_cold 2.18 mV, ff_hot 2.20 mV). A crossing takes the sigma and C_X/C_A of the corner with its process and passives nearest, because neither was measured at the crossings. C_X/C_A is 1/k from the ratio bench at tt, ss_cold and ff_hot (signoff sim, same circuit). The comparator, its latch and the trim DAC are extracted in every run, the other blocks schematic. The table was computed from those figures by a short calculation that is not committed. The crossings' trip points are from the rerun of `make crossings` at commit 8ed64d6 (runs/crossings), which prints them to 0.1 mV; the first table had them rounded to 1 mV.

| Case | Trip from | Wake V | Nominal trip V | Trip error mV | sigma(Vos) mV | C_X/C_A | 1 - V_trip/V_wake | 4 sigma term mV | Bound mV |
|---|---|---|---|---|---|---|---|---|---|
| tt, 27 C | CI 7a03a55 | 1.8 | 1.6185 | 1.5 | 2.07 | 11.29 | 0.101 | 9.4 | 10.9 |
| ss_cold, 0 C | CI 7a03a55 | 1.4 | 1.5985 | 21.5 | 2.18 | 11.16 | 0.142 | 13.8 | 35.3 |
| ss_cold, 85 C | CI 7a03a55 | 1.4 | 1.6205 | 0.5 | 2.18 | 11.16 | 0.158 | 15.3 | 15.8 |
| ff_hot, 0 C | CI 7a03a55 | 1.95 | 1.6295 | 9.5 | 2.20 | 11.47 | 0.164 | 16.6 | 26.1 |
| ff_hot, 85 C | CI 7a03a55 | 1.95 | 1.6425 | 22.5 | 2.20 | 11.47 | 0.158 | 15.9 | 38.4 |
| ss, 0 C, cap high, woken at 1.95 V | lead run | 1.95 | 1.5645 | 55.5 | 2.18 | 11.16 | 0.198 | 19.2 | 74.7 |
| ss, 85 C, cap high, woken at 1.95 V | lead run | 1.95 | 1.5865 | 33.5 | 2.18 | 11.16 | 0.186 | 18.1 | 51.6 |
| ff_1v4_hot_rclow | make crossings | 1.4 | 1.6425 | 22.5 | 2.20 | 11.47 | 0.174 | 17.5 | 40.0 |
| ss_1v4_cold_rclow | make crossings | 1.4 | 1.6045 | 15.5 | 2.18 | 11.16 | 0.146 | 14.3 | 29.8 |
| ff_1v95_hot_rchigh | make crossings | 1.95 | 1.5735 | 46.5 | 2.20 | 11.47 | 0.193 | 19.5 | 66.0 |
| fs_1v4_cold_rchigh | make crossings | 1.4 | 1.6355 | 15.5 | 2.18 | 11.16 | 0.168 | 16.3 | 31.8 |

Every case is inside the 81 mV bound, the ss wake at 1.95 V and 0 C closest at 74.7 mV. The bound counts only the offset scaling at 4 sigma, not the other mismatch terms, and the samples below show that it does not keep every sample inside the window.

Mismatch samples woken at 1.95 V at ss, 0 C, cap high (same lead run):

| Sample | Trip V | Wrong decisions |
|---|---|---|
| 1 | 1.5875 | 0 |
| 2 | 1.5605 | 0 |
| 3 | 1.6065 | 0 |
| 4 | 1.5365 | 2 |
| 5 | 1.5675 | 0 |
| 6 | 1.5615 | 0 |

Samples 7 to 10 were stopped before they finished, to free the cores for CI. Sample 4 is outside the trip window (1.539 V to 1.701 V), so a 1.95 V wake at ss and 0 C is not closed (signoff/pending).
