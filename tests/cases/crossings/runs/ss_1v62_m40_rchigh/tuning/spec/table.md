| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| f0 at code 0 below 2.000 MHz | at least 3 | 8.214 | % | ss_1v62_m40_rchigh | 8.214 | 8.214 | met on the schematic |
| f0 at code 63 above 2.000 MHz | at least 3 | 2.4 | % | ss_1v62_m40_rchigh | 2.4 | 2.4 | missed on the schematic |
| f0 rises at every code step | at least 1 | 1 |  | ss_1v62_m40_rchigh | 1 | 1 | met on the schematic |
