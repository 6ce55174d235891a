| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Untrimmed box temperature coefficient, -40 to 125 C | at most 50 | 14.044 | ppm/C | tt | 14.044 | 14.044 | met on the schematic |
