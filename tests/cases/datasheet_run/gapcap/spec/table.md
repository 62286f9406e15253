| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| slicer-input eye height, differential, long route | at least 80 | 75 | mV | slow_cold | 75 | 283.8 | missed on the schematic |
| slicer-input level after 32 equal bits, long route | at least 50 | 95.6 | mV | slow temp=-40 | 95.6 | 161 | met on the schematic |
| slicer offset after trim, magnitude, worst sample | at most 10 | 3.71 | mV | fast sample 3 | 0.3 | 3.71 | met on the schematic |
| raw slicer offset before trim, sigma | no limit | 9.16 | mV | typical, sigma of 3 samples | 9.03 | 9.54 | measured on the schematic (stretch) |
| energy per bit, random data | at most 5 | 2.12 | pJ/bit | typical | 2.12 | 2.12 | met on the schematic |
| training from reset to error-free operation, long route | at most 250 | 800 | us | slow_cold | 82.5 | 800 | missed on the schematic |
| model eye height against the transistor lane, long route | at most 20 | 7.7 | % | fast | 3.4 | 7.7 | met on the schematic |
| model eye height against the pad bench, short route | at most 20 | 3.1 | % | typical | 0.0005 | 3.1 | met on the schematic |
| model estimate of timing margin at 1e-12 | no limit | 0.388 | UI | typical | 0.25 | 0.388 | measured on the schematic (stretch) |
| detailed-route violations of the logic | at most 0 | 0 | violations | typical | 0 | 0 | met |
