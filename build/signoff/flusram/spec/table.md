| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| checkerboard and its inverse written, then read, at 2 MHz, typical corner (transistors) | at least 512 |  | bits |  |  |  | not measured |
| checkerboard and its inverse written, then read, at 2 MHz, every corner (transistors) | at least 512 |  | bits |  |  |  | not measured |
| highest write-bitline voltage that flips the cell, mean minus 3 sigma, untrimmed (schematic, mismatch) | at least 30 |  | mV |  |  |  | not measured |
| read-bitline margin from the sense trip point at sense-enable, both data values, worst leakage, after trim (extracted column) | at least 60 |  | mV |  |  |  | not measured |
| read-bitline margin as above, each mismatch sample trimmed on its own (extracted column) | at least 60 |  | mV |  |  |  | not measured |
| clock to data output at half supply into 5 fF, after trim (extracted column) | at most 50 |  | ns |  |  |  | not measured |
| clock to data output, stretch goal | at most 30 |  | ns |  |  |  | not measured (stretch) |
| supply current, clock stopped, wordlines low, bitlines precharged (transistors) | at most 2 |  | uA |  |  |  | not measured |
| average supply current, alternating write and read at 2 MHz (transistors) | at most 2 |  | uA |  |  |  | not measured |
| SystemVerilog model against transistors on access time, worst trim code | at most 15 |  | % |  |  |  | not measured |
| data held with no upset at 0.35 V, 0 and 70 C, every process corner (transistors) | at least 256 |  | bits |  |  |  | not measured (stretch) |
| self-checking bench around the model, and the reset test with no unknown output (Icarus) | at most 0 |  |  |  |  |  | not measured |
| outputs that are unknown after reset (Icarus) | at most 0 |  |  |  |  |  | not measured |
| routing, DRC and antenna violations left by the stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| worst setup or hold slack at the slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst setup or hold slack at the fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
