| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| delayed phase | at least 1, at most 4 | 4.14 | ns | ss_cold temp=85.0 | 4.14 | 4.14 | missed on the schematic |
