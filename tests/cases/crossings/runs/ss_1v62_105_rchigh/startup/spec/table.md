| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bias, analog ground and filter nodes settled after enable | at most 3 | 3.4 | us | ss_1v62_105_rchigh | 2.1 | 3.4 | missed on the schematic |
