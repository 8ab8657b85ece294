| Corner | Draws | Tripped | Mean trip V | Sigma mV | Lowest V | Highest V | Model s | One monitor run s |
|---|---|---|---|---|---|---|---|---|
| tt | 1000 | 1000 | 1.6173 | 20.6 | 1.5365 | 1.6825 | 0.95 | 213 |

| Block sigma at the comparator | Value |
|---|---|
| VREF | 0.680 mV |
| Raw offset | 2.032 mV |
| Divider ratio | 0.068 % |
| Offset unseen by the search | 1.408 mV |
| VREF noise, per decision | 55.0 uV |
