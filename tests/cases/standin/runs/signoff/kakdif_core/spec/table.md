| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Response time at node A of the extracted core | at least 0.2, at most 5 | 0.82 | ms | tt | 0.82 | 1.2 | met |
