| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OTA open-loop DC gain, loop gain by probe in unity feedback | at least 55 | 64.739 | dB | slow | 64.739 | 71.459 | met |
| OTA unity-gain bandwidth into 0.5 pF | at least 1 | 2.1685 | MHz | slow | 2.1685 | 3.4925 | met |
| OTA phase margin in unity feedback into 0.5 pF | at least 60 | 64.263 | deg | fast | 64.263 | 68.409 | met |
| OTA supply current from 1.2 V, shared bias cell excluded | at most 3 | 1.1227 | uA | slow | 1.1168 | 1.1227 | met |
| CTIA difference-transfer INL over a 0.6 V output range | at most 0.5 |  | % FS |  |  |  | not measured |
| CTIA dynamic range, 0.6 V full-scale swing over rms output noise | at least 60 |  | dB |  |  |  | not measured |
| CTIA residual output at zero frame difference, mean plus and minus 3 sigma | at least -10, at most 10 |  | mV |  |  |  | not measured (stretch) |
| CTIA cell width inside the 32 um pixel outline | at most 32 |  | um |  |  |  | not measured (stretch) |
| CTIA cell height inside the 32 um pixel outline | at most 32 |  | um |  |  |  | not measured (stretch) |
| OTA open-loop gain at vref - 0.31 V and vref + 0.31 V, the lower of the two | at least 50 | 55.666 | dB | slow | 55.666 | 68.324 | met |
| OTA offset in unity feedback, mean plus and minus 3 sigma over 30 mismatch samples at tt | at least -4.5, at most 4.5 | -3.9905 | mV | tt, 3sigma of 30 samples | -3.9905 | 3.7198 | met (stretch) |
| OTA outline width under the 29.32 um wide capacitor array | at most 30 | 33.42 | um | the bounding box of ota_folded_cascode | 33.42 | 33.42 | missed (stretch) |
| OTA outline height, leaving about 9 um of the array's height to the six switches | at most 20 | 24.93 | um | the bounding box of ota_folded_cascode | 24.93 | 24.93 | missed (stretch) |
