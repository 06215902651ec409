| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain into the upper sideband, -20 dBm IF, 0 dBm LO (transistors) | at least -6 | -3.3477 | dB | typical | -3.3477 | -3.3477 | met on the schematic |
| DC power from the 3.3 V supply while converting (transistors) | at most 40 | 38.347 | mW | typical | 38.347 | 38.347 | met on the schematic |
