| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Smallest source-drain voltage of the OTA's pMOS current sources, pair and the pseudo-resistor bias | at least 100 |  |  |  |  |  | not measured |
| Pair source-well forward bias at 70 C | at most 0 |  |  |  |  |  | not measured |
| Net input well current over 0.3 kT/q / R of the feedback pseudo-resistor | at most 1 |  |  |  |  |  | not measured |
