| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| least K of one cell, 1 to 60 GHz | at least 1 | 1.25 |  | slow | 1.25 | 1.5 | met |
