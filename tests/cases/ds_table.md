| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 60 GHz | at least 10 | 10.8 | dB | slow_hot | 10.8 | 18.6 | met on the schematic |
| largest \|delta\| from 1 to 120 GHz | at most 1 | 0.92 |  | fast_cold | 0.90 | 0.92 | met on the schematic |
| S21 over mismatch samples | at least 10 | 9.11 | dB | slow_hot sample 19 | 9.11 | 11.4 | missed on the schematic |
| model S21 against the transistors | at most 0.5 |  | dB |  |  |  | not measured |
