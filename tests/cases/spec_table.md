| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| checkerboard | at least 128 | 128 | bit | slow | 128 | 128 | met on the schematic |
| offset_sigma | at most 12 | 13.4 | mV | typ | 9.1 | 13.4 | missed on the schematic |
