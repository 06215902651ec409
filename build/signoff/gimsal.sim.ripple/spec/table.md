| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest spur from 20 mV of 100 MHz supply ripple, relative to the upper sideband at -20 dBm IF (transistors) | at most -40 | -42.989 | dBc | typical | -42.989 | -42.989 | met on the schematic |
