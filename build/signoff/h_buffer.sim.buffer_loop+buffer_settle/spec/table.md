| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output buffer phase margin on the 2 pF column | at least 60 | 68.24 | deg | tt | 68.24 | 68.24 | met on the schematic |
