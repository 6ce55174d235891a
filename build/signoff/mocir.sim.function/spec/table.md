| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit, strike to isolation, typical corner | at most 50 |  | ns |  |  |  | not measured |
| Whole circuit, strike to isolation, every corner | at most 50 |  | ns |  |  |  | not measured |
