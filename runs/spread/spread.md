| Corner | Samples | Mean trip V | Sigma mV | 95% interval of sigma mV | Lowest V | Highest V |
|---|---|---|---|---|---|---|
| ff_hot | 30 | 1.6306 | 13.3 | 10.6 to 17.8 | 1.6065 | 1.6535 |
| ss_cold | 30 | 1.5927 | 15.4 | 12.2 to 20.6 | 1.5605 | 1.6225 |
| tt | 30 | 1.6121 | 12.3 | 9.8 to 16.5 | 1.5865 | 1.6335 |

| Corner | VREF mV | Offset scaling mV | Divider ratio mV | Residual mV | Quantisation mV | Root sum square mV | Trip sigma mV | Unexplained mV |
|---|---|---|---|---|---|---|---|---|
| ff_hot | 7.6 | 4.3 | 1.2 | 22.2 | 9.3 | 23.9 | 13.3 | 0.0 |
| ss_cold | 7.9 | 3.9 | 1.1 | 18.6 | 9.3 | 20.7 | 15.4 | 0.0 |
| tt | 7.7 | 2.3 | 1.1 | 18.4 | 9.2 | 20.1 | 12.3 | 0.0 |
