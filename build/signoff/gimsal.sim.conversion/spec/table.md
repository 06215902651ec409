| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain into the upper sideband, -20 dBm IF, 0 dBm LO (transistors) | at least -6 | -3.3518 | dB | typical | -3.3518 | -3.3518 | met on the schematic |
| DC power from the 3.3 V supply while converting (transistors) | at most 40 | 37.172 | mW | typical | 37.172 | 37.172 | met on the schematic |
