| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain into the upper sideband, -20 dBm IF, 0 dBm LO (transistors) | at least -6 | -1.443 | dB | fast_cold | -1.443 | -1.443 | met on the schematic |
| DC power from the 3.3 V supply while converting (transistors) | at most 40 | 41.406 | mW | fast_cold | 41.406 | 41.406 | missed on the schematic |
