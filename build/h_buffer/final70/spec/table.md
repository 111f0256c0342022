| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output buffer phase margin on the 2 pF column | at least 60 | 66.091 | deg | ff_hot temp=70.0 | 66.091 | 70.874 | met on the schematic |
