| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| image rejection at LO 0.6, 1.0, 1.1 and 1.8 GHz | at most -30 | -31.897 | dBc | ff_hot flo=1800000000.0 | -31.897 | -31.897 | met on the schematic |
| counter-intermodulation at LO minus three times the baseband frequency | at most -35 | -37.741 | dBc | ff_hot flo=1800000000.0 | -37.741 | -37.741 | met on the schematic |
| wanted sideband into 100 ohm differential at LO 1.8 GHz | at least -10 | -12.643 | dBm | ff_hot flo=1800000000.0 | -12.643 | -12.643 | missed on the schematic |
| supply power in operation | at most 80 | 65.351 | mW | ff_hot flo=1800000000.0 | 65.351 | 65.351 | met on the schematic |
| main function: wanted sideband output at each test LO | at least -10 | -12.643 | dBm | ff_hot flo=1800000000.0 | -12.643 | -12.643 | missed on the schematic |
| main function: wanted sideband output at each test LO | at least -10 | -12.643 | dBm | ff_hot flo=1800000000.0 | -12.643 | -12.643 | missed on the schematic |
| stretch image rejection at each test LO | at most -35 | -31.897 | dBc | ff_hot flo=1800000000.0 | -31.897 | -31.897 | missed on the schematic (stretch) |
