| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| EVT asserted after a step | at most 5 | 1.5 | ms | slow | 0.3 | 1.5 | met on the schematic |
| EVT asserted after each step, every mismatch sample | at most 5 | 25 | ms | tt sample 2 | 0.2 | 25 | missed on the schematic |
| Response time at node A | at least 0.2, at most 5 | 0.7 | ms | fast | 0.7 | 1.1 | met on the schematic |
| Model response time against the transistors | at most 20 |  | % |  |  |  | not measured |
| EVT released after the dark edge | at most 200 | 8.5 | ms | slow | 7.1 | 8.5 | met on the schematic |
