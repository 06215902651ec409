| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest collector-emitter voltage of any HBT over the LO cycle (transistors) | at most 1.5 | 1.4701 | V | fast_cold | 1.4701 | 1.4701 | met on the schematic |
| Largest forward base-collector voltage of a quad HBT over the LO cycle (transistors) | at most 0.3 |  | V |  |  |  | not measured |
