| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OTA loop gain | at least 55 | 58 | dB | slow | 58 | 62 | met on the schematic |
| OTA supply current | at most 3 | 1.5 | uA | slow | 1.1 | 1.5 | met on the schematic |
| CTIA INL | at most 0.5 |  | % FS |  |  |  | not measured |
| CTIA width | at most 32 |  | um |  |  |  | not measured (stretch) |
| OTA edge gain | at least 50 | 52 | dB | slow | 52 | 57 | met |
