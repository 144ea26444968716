| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| f0 at the top code | at least 45 | 46.2 | kHz | ss_cold | 46.2 | 50.1 | met |
| f0 at the bottom code | at most 46 | 45.9 | kHz | ff_hot | 44.1 | 45.9 | met |
| f0 after trim | at least -2, at most 2 | -1.7 | % | ff_hot temp=27.0 vdd=1.8 | -1.7 | 1.5 | met |
| offset, mean +- 3 sigma | at least -8, at most 8 | 6.5 | mV | ff_hot, 3sigma of 30 samples | -4.5 | 6.5 | met |
| offset, mean +- 3 sigma, stretch | at least -4, at most 4 | 6.5 | mV | ff_hot, 3sigma of 30 samples | -4.5 | 6.5 | missed (stretch) |
| largest step | at most 1.1 | 1.0557 | % | ss_cold sample 7 | 1.044 | 1.0557 | met |
| pole quality factor | at least 0.9, at most 1.1 | 1.08 |  | tt | 0.95 | 1.08 | met |
| model against the transistors | at least -3, at most 3 |  | % |  |  |  | not measured |
