| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| f0 after calibration, error from 2.000 MHz | at most 3 | 0.35 | % | ss_1v62_m40_rchigh | 0.35 | 0.35 | met on the schematic |
| Calibration done after enable | at most 30 | 28.75 | us | ss_1v62_m40_rchigh | 28.75 | 28.75 | met on the schematic |
| Band-pass Q after calibration | at least 3.4, at most 4.6 | 4.0213 |  | ss_1v62_m40_rchigh | 4.0213 | 4.0213 | met on the schematic |
| Calibration ends locked | at least 1 | 1 |  | ss_1v62_m40_rchigh | 1 | 1 | met on the schematic |
