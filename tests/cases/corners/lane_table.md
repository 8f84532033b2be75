| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS-7 errors at 12 Gb/s with aggressors, every corner (schematic) | at most 0 | 0 | bits | ff cscale=1.2 rscale=1.2 | 0 | 0 | met on the schematic |
| eye height at the summer output, differential, slow corner (schematic) | at least 50 | 212.4 | mV | ff cscale=1.2 rscale=1.2 | 212.4 | 212.4 | met on the schematic |
