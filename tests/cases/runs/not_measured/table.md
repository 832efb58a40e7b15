| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| image rejection at LO 0.6, 1.0, 1.1 and 1.8 GHz | at most -30 |  |  |  |  |  | not measured |
| wanted sideband into 100 ohm differential at LO 1.8 GHz | at least -10 |  |  |  |  |  | not measured |
