| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of every feedback amplifier | at least 45 | 53.8 | deg | ff_1v98_105_rclow | 53.8 | 53.8 | met on the schematic |
