# Reference noise, closed form against .noise

Each row is one run of the refnoise bench on the schematic of ref3t, made by `make noise` at the corner named in runs/noise/run.txt. The closed form (tools/noise.tcl) reads the operating point that the same run wrote. Both integrate over the whole band of the dominant pole, and the flicker part from 1 mHz.

| Run | f_P tool (Hz) | f_P .noise (Hz) | Thermal (uV) | Flicker (uV) | Total tool (uV) | .noise (uV) | Tool / .noise | Largest |
|---|---|---|---|---|---|---|---|---|
| ss_cold_temp_0 | 1.675e+05 | 1.818e+05 | 52.87 | 5.07 | 53.12 | 65.50 | 0.811 | m1 |
| ss_cold_temp_85 | 1.879e+06 | 1.96e+06 | 59.10 | 6.12 | 59.41 | 72.38 | 0.821 | m1 |
| tt_temp_0 | 5.151e+05 | 5.085e+05 | 57.67 | 4.72 | 57.86 | 68.36 | 0.846 | m1 |
| tt_temp_85 | 4.358e+06 | 4.117e+06 | 64.47 | 5.69 | 64.72 | 77.29 | 0.837 | m1 |
| ff_hot_temp_0 | 1.584e+06 | 1.355e+06 | 64.19 | 4.34 | 64.34 | 71.63 | 0.898 | m1 |
| ff_hot_temp_85 | 1.008e+07 | 8.251e+06 | 71.84 | 5.18 | 72.03 | 83.91 | 0.858 | m1 |

The closed form reads 0.81 to 0.90 of .noise, and its pole lies within 8% of the measured one at tt and ss_cold and 17% to 22% above it at ff_hot. We have not tuned either side. The known differences are these, and we have not measured their shares:

- The paper's small-signal model leaves out body effect. M2's source sits at VREF above its grounded body, and its gmbs is about a fifth of its gm (tt, 0 °C).
- VG carries the gate of M2 (1000 µm²), so the circuit has a second pole near the first, and the capacitance at VREF rises from 1.23 pF below the pole to 1.80 pF well above it (tt, 0 °C, .ac of the bench). The closed form takes the value two decades below the pole.
- The kit's flicker density falls by about 0.84 decades per decade near 1 Hz (M1, tt, 0 °C), not by 1, while the closed form integrates a 1/f density fitted at 1 Hz.
- The kit's channel thermal noise in weak inversion is not exactly 2kTn·gm.

The figures in the list above come from copies of the bench's deck run at tt and 0 °C on the schematic while the tool was built, which are not kept. Every figure in the table meets the reference_noise limit of 150 µV.
