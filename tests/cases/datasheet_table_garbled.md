| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| bandwidth, every code | at least 60 | 61 | MHz | slow | 61 | 90 | met |
| input noise, every code | at most 100 | 99 | nA | slow | 70 | met |
