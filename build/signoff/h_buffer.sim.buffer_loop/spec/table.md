| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output buffer phase margin on the 2 pF column | at least 60 | 66.553 | deg | ss_cold | 66.553 | 68.24 | met on the schematic |
