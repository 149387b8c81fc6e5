| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 28.5 GHz | at least 6 | 7.25 | dB | slow | 7.25 | 9.5 | met on the schematic |
| phase error, 27 to 30 GHz | at most 8 | 5.75 | deg | slow | 4.5 | 5.75 | met on the schematic |
| imbalance, 27 to 30 GHz | at most 1 | 0.5 | dB | typical | 0.25 | 0.5 | met on the schematic |
| supply power, idle | at most 30 | 22 | mW | typical | 22 | 22 | met on the schematic |
| model against the transistors | at most 0.7 |  | dB |  |  |  | not measured |
| output P1dB from the model | at least 2 |  | dBm |  |  |  | not measured (stretch) |
| equal split at code 001 | at least 28, at most 29 | 28.875 | GHz | slow | 28.5 | 28.875 | met on the schematic |
