| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| least S21 over the band | at least 16 | 16.2 | dB | slow_hot | 16.3 | 16.9 | met on the schematic |
| largest noise figure over the band | at most 3.5 | 3.3 | dB | slow_hot | 2.9 | 3.3 | met on the schematic |
| layout area | at most 40000 |  | um2 |  |  |  | not measured (stretch) |
| supply current, every mismatch sample | at most 2 | 1.75 | mA | typical sample 2 | 1.7 | 1.75 | met on the schematic |
