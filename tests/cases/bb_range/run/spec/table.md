| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| image rejection at LO 0.6, 1.0, 1.1 and 1.8 GHz | at most -30 | -55.037 | dBc | tt bb_cm=1.23 flo=1800000000.0 | -55.037 | -55.037 | met on the schematic |
| counter-intermodulation at LO minus three times the baseband frequency | at most -35 | -43.858 | dBc | tt bb_cm=1.23 flo=1800000000.0 | -43.858 | -43.858 | met on the schematic |
| wanted sideband into 100 ohm differential at LO 1.8 GHz | at least -10 | -7.916 | dBm | tt bb_cm=1.23 flo=1800000000.0 | -7.916 | -7.916 | met on the schematic |
| supply power in operation | at most 80 | 73.827 | mW | tt bb_cm=1.23 flo=1800000000.0 | 73.827 | 73.827 | met on the schematic |
| main function: wanted sideband output at each test LO | at least -10 | -7.916 | dBm | tt bb_cm=1.23 flo=1800000000.0 | -7.916 | -7.916 | met on the schematic |
| main function: wanted sideband output at each test LO | at least -10 | -7.916 | dBm | tt bb_cm=1.23 flo=1800000000.0 | -7.916 | -7.916 | met on the schematic |
| stretch image rejection at each test LO | at most -35 | -55.037 | dBc | tt bb_cm=1.23 flo=1800000000.0 | -55.037 | -55.037 | met on the schematic (stretch) |
