| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PSRR of the merged output at 10 kHz | at least 40 | 58.207 | dB | tt | 58.207 | 58.207 | met on the schematic |
| PSRR of the merged output at 10 kHz, stretch | at least 50 | 58.207 | dB | tt | 58.207 | 58.207 | met on the schematic (stretch) |
