| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain into the upper sideband, -20 dBm IF, 0 dBm LO (transistors) | at least -6 |  | dB |  |  |  | not measured |
| Upper sideband over LO at the RF port after calibration, -12 dBm IF, mismatch (transistors) | at least 40 |  | dB |  |  |  | not measured |
| Upper sideband over LO before trim, reported (transistors) | no limit |  | dB |  |  |  | not measured (stretch) |
| Largest spur from 20 mV of 100 MHz supply ripple, relative to the upper sideband at -20 dBm IF (transistors) | at most -40 |  | dBc |  |  |  | not measured |
| Clock cycles from reset to the end of calibration, worst over the trim range (model) | at most 64 |  | cycles |  |  |  | not measured |
| Final code against the best code, worst over the trim range (model) | at most 1 |  | codes |  |  |  | not measured |
| Clock cycles from a 16-code bracket around the null to the end of calibration (transistors) | at most 16 |  | cycles |  |  |  | not measured |
| Final code against the best code, from a 16-code bracket (transistors) | at most 1 |  | codes |  |  |  | not measured |
| DC power from the 3.3 V supply while converting (transistors) | at most 40 | 38.348 | mW | typical | 38.348 | 38.348 | met on the schematic |
| Conversion gain of the model against the transistors, magnitude of the difference | at most 1 |  | dB |  |  |  | not measured |
| Largest collector-emitter voltage of any HBT over the LO cycle (transistors) | at most 1.5 |  | V |  |  |  | not measured |
| Largest forward base-collector voltage of a quad HBT over the LO cycle (transistors) | at most 0.3 |  | V |  |  |  | not measured |
| Whole circuit with its logic: bracket calibration, then the upper sideband over LO at -12 dBm IF (transistors) | at least 40 |  | dB |  |  |  | not measured |
| Whole circuit from supply ramp and reset through the full search, then the upper sideband over LO (transistors) | at least 40 |  | dB |  |  |  | not measured |
| Least phase margin over the feedback loops of the design (transistors) | at least 45 | 62.961 | deg | fast_cold | 62.961 | 70.767 | met on the schematic |
| Failed checks of the self-checking bench around the model, and of the reset test | at most 0 | 0 | checks | typical | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 | outputs | typical | 0 | 0 | met |
| Worst setup slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routing violations after detailed routing | at most 0 |  | violations |  |  |  | not measured |
| Output 1 dB compression point (model) | at least -15 |  | dBm |  |  |  | not measured (stretch) |
| Upper sideband over LO after calibration at the typical corner, mismatch (transistors) | at least 50 |  | dB |  |  |  | not measured (stretch) |
