| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| f0 after calibration, error from 2.000 MHz | at most 3 |  | % |  |  |  | not measured |
| Calibration done after enable | at most 30 |  | us |  |  |  | not measured |
| Band-pass Q after calibration | at least 3.4, at most 4.6 |  |  |  |  |  | not measured |
| Calibration ends locked | at least 1 |  |  |  |  |  | not measured |
