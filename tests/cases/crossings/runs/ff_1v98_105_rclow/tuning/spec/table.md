| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| f0 at code 0 below 2.000 MHz | at least 3 |  | % |  |  |  | not measured |
| f0 at code 63 above 2.000 MHz | at least 3 | 4.1 | % | ff_1v98_105_rclow | 4.1 | 4.1 | met on the schematic |
| f0 rises at every code step | at least 1 | 1 |  | ff_1v98_105_rclow | 1 | 1 | met on the schematic |
