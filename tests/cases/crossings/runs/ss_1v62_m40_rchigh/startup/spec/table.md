| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bias, analog ground and filter nodes settled after enable | at most 3 | 2.6513 | us | ss_1v62_m40_rchigh | 2.6513 | 2.6513 | met on the schematic |
