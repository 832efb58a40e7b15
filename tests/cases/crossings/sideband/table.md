| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| image rejection at LO 0.6, 1.0, 1.1 and 1.8 GHz | at most -30 | -45.592 | dBc | ff_hot_max flo=1800000000.0 | -45.592 | -45.592 | met on the schematic |
| counter-intermodulation at LO minus three times the baseband frequency | at most -35 | -42.974 | dBc | ff_hot_max flo=1800000000.0 | -42.974 | -42.974 | met on the schematic |
| wanted sideband into 100 ohm differential at LO 1.8 GHz | at least -10 | -8.8685 | dBm | ff_hot_max flo=1800000000.0 | -8.8685 | -8.8685 | met on the schematic |
| supply power in operation | at most 80 | 106.51 | mW | ff_hot_max flo=1800000000.0 | 106.51 | 106.51 | missed on the schematic |
| main function: wanted sideband output at each test LO | at least -10 | -8.8685 | dBm | ff_hot_max flo=1800000000.0 | -8.8685 | -8.8685 | met on the schematic |
| main function: wanted sideband output at each test LO | at least -10 | -8.8685 | dBm | ff_hot_max flo=1800000000.0 | -8.8685 | -8.8685 | met on the schematic |
| stretch image rejection at each test LO | at most -35 | -45.592 | dBc | ff_hot_max flo=1800000000.0 | -45.592 | -45.592 | met on the schematic (stretch) |
