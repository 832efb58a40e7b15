| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| third harmonic at the filter input, bottom of each band, with the LO source's own -50 dBc | at most -46 | -50.433 | dBc | ff_hot_max flo=600000000.0 | -50.433 | -50.433 | met on the schematic |
| I/Q zero-crossing skew at the quad gates, the 2 degree IRR budget | at least -2, at most 2 | 0.1101 | deg | ff_hot_max flo=600000000.0 | 0.1101 | 0.1101 | met on the schematic |
| LO at the filter input, peak differential | at least 0.5 | 0.1256 | V | ff_hot_max flo=600000000.0 | 0.1256 | 0.1256 | missed on the schematic |
| LO at the quad gates, peak differential, weaker of I and Q | at least 0.6 | 0.4859 | V | ff_hot_max flo=600000000.0 | 0.4859 | 0.4859 | missed on the schematic |
| input switch drop at the LO crest over the filter input amplitude: an on-resistance of 10% of the filter resistor into the 0.7 R filter input at the bottom of a band, and stricter higher in the band, where the input falls to 0.45 R | at most 14 | 6.3699 | % | ff_hot_max flo=600000000.0 | 6.3699 | 6.3699 | met on the schematic |
| a figure the bench never prints | at most 1 |  |  |  |  |  | not measured |
