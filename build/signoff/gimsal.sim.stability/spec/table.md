| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least phase margin over the feedback loops of the design (transistors) | at least 45 | 62.961 | deg | fast_cold | 62.961 | 62.961 | met on the schematic |
