| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| current sourced from iout into 0.9 V at 27 C, the LNA's bias reference | at least 16, at most 24 | 20.134 | uA | tt temp=27 | 19.482 | 20.134 | met |
| current from vdd at 3.6 V, the output current included | at most 100 | 62.071 | uA | tt vdd=3.6 | 55.402 | 62.071 | met |
