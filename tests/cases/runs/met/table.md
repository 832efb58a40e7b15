| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| image rejection at LO 0.6, 1.0, 1.1 and 1.8 GHz | at most -30 | -56.1 | dBc | tt flo=1800000000.0 | -56.1 | -56.1 | met on the schematic |
| wanted sideband into 100 ohm differential at LO 1.8 GHz | at least -10 | -7.8 | dBm | tt flo=1800000000.0 | -7.8 | -7.8 | met on the schematic |
