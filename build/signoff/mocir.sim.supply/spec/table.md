| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply current of both supplies at the typical corner | at most 250 | 151.38 | uA | tt | 151.38 | 151.38 | met on the schematic |
