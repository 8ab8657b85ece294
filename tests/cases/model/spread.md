| Corner | Samples | Mean trip V | Sigma mV | 95% interval of sigma mV | Lowest V | Highest V |
|---|---|---|---|---|---|---|
| tt | 30 | 1.6121 | 12.3 | 9.8 to 16.5 | 1.5865 | 1.6335 |

| Corner | VREF mV | Offset scaling mV | Divider ratio mV | Residual mV | Quantisation mV | Root sum square mV | Trip sigma mV | Unexplained mV |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 22.6 | 1.0 | 8.1 | 3.0 | 5.0 | 24.0 | 20.0 | 0.0 |
| tt | 11.3 | 2.26 | 16.2 | 5.0 | 3.0 | 20.0 | 12.0 | 0.0 |
| ff_hot | 7.6 | n/a | 1.2 | 22.2 | 9.3 | 23.9 | 13.3 | 0.0 |
