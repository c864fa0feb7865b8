| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| bandwidth, every code | at least 60 | 61 | MHz | slow | 61 | 90 | met |
| input noise, every code | at most 100 | 99 | nA | slow | 70 | 99 | met |
| gain error, every code | at least -10, at most 10 | -9 | % | slow | -9 | 8 | met |
| supply rejection | at least 40 |  | dB |  |  |  | not measured (stretch) |
| 0.015 mm2 | at most 15000 | 20000 | um2 | the bounding box of anode_preamp | 20000 | 20000 | missed (stretch) |
| current at rest, every code | at least -1, at most 1 | 1.5 | uA | slow | -1.2 | 1.5 | missed |
