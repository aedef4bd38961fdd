| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bias, analog ground and filter nodes settled after enable | at most 3 |  | us |  |  |  | not measured |
