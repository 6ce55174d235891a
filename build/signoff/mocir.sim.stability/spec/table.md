| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of each bandgap core loop | at least 45 | 59.349 | deg | tt | 59.349 | 59.349 | met on the schematic |
| Phase margin of each unity-gain buffer with its load | at least 45 | 68.475 | deg | tt | 68.475 | 68.475 | met on the schematic |
