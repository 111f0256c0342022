| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bias and reference settled after power-down release | at most 2.5 |  | us |  |  |  | not measured |
