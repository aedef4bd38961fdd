| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Band-pass THD, 100 mV peak-to-peak at f0 after calibration | at most 2 | 2.3466 | % | ss_1v62_m40_rchigh | 2.3466 | 2.3466 | missed on the schematic |
