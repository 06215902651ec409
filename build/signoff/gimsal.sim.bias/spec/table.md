| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest collector-emitter voltage of any HBT over the LO cycle (transistors) | at most 1.5 | 0.99004 | V | slow_hot | 0.99004 | 0.99004 | met on the schematic |
| Largest forward base-collector voltage of a quad HBT over the LO cycle (transistors) | at most 0.3 | 0.15296 | V | slow_hot | 0.15296 | 0.15296 | met on the schematic |
