| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Sigma of the buffered branch difference, untrimmed, 27 C | at most 6 |  | mV |  |  |  | not measured |
