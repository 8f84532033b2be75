| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| training converged, offset calibration through SS-LMS, on the model of each corner (model) | at most 100 |  | us |  |  |  | not measured |
| peak-distortion vertical margin at worst crosstalk alignment (model) | at least 20 |  | mV |  |  |  | not measured (stretch) |
