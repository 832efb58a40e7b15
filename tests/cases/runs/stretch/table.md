| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| image rejection at LO 0.6, 1.0, 1.1 and 1.8 GHz | at most -30 | -31.9 | dBc | tt flo=1800000000.0 | -31.9 | -31.9 | met on the schematic |
| stretch image rejection at each test LO | at most -35 | -31.9 | dBc | tt flo=1800000000.0 | -31.9 | -31.9 | missed on the schematic (stretch) |
