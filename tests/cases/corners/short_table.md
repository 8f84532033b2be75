| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CTLE boost at 6 GHz over DC, top code, slow corner (schematic) | at least 11 | 14.99 | dB | ss temp=0.0 | 14.99 | 14.99 | met on the schematic |
| CTLE boost at 6 GHz over DC, top code, slow devices with resistors and capacitors 20% low (schematic) | at least 11 | 13.67 | dB | ss cscale=0.8 rscale=0.8 temp=0.0 | 13.67 | 13.67 | met on the schematic |
| CTLE boost at 6 GHz over DC, bottom code, slow corner (schematic) | at most 4 | 1.04 | dB | ss temp=0.0 | 1.04 | 1.04 | met on the schematic |
| differential input return loss, worst to 6 GHz, pads included (schematic) | at most -10 | -12.7 | dB | ss temp=0.0 | -12.7 | met on the schematic |
| victim insertion loss at 6 GHz, pads included (channel model) | at least 16, at most 16.5 | 16.24 | dB | ss temp=0.0 | 16.24 | 16.24 | met on the schematic |
| each aggressor's far-end crosstalk under the through path at 6 GHz (channel model) | at least 24.5, at most 25 | 24.75 | dB | ss temp=0.0 | 24.75 | 24.75 | met on the schematic |
