| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 60 GHz | at least 10 | 10.8 | dB | slow_hot |
