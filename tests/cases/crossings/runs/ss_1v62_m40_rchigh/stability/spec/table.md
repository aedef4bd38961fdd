| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of every feedback amplifier | at least 45 | 68.975 | deg | ss_1v62_m40_rchigh | 68.975 | 68.975 | met on the schematic |
