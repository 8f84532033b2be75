| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| training converged, offset calibration through SS-LMS, on the model of each corner (model) | at most 100 | @TIME@ | us | @WHERE@ | @TIME@ | @TIME@ | met on the schematic |
| peak-distortion vertical margin at worst crosstalk alignment (model) | at least 20 | @MARGIN@ | mV | @WHERE@ | @MARGIN@ | @MARGIN@ | missed on the schematic (stretch) |
