| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| small-signal gain | at least 9 | 10.5 | dB | slow_hot | 10.5 | 13 | met on the schematic |
| input reflection, \|s11\| | at most -10 | -15 | dB | fast_cold | -20 | -15 | met on the schematic |
| output drop with a branch disabled | at least 4.5, at most 7.5 | 7.39 | dB | slow_cold | 5.33 | 7.39 | met on the schematic |
| model EVM | at most 5 |  | % |  |  |  | not measured (stretch) |
