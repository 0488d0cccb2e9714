| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| enabled analog supply current, LO running (transistors) | at most 14 | 11.916 | mA | tt | 11.916 | met on the schematic |
