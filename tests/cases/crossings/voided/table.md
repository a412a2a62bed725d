| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| current from vdd plus the ibias reference, at 3.3 V | at most 1.5 |  | mA |  |  |  | not measured |
