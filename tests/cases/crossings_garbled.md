| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Smallest source-drain voltage of the OTA's pMOS current sources, pair and the pseudo-resistor bias | at least 100 | 189.79 | mV | ss_hot | 189.79 | 189.79 | met on the schematic |
| Pair source-well forward bias at 70 C | at most 0 | -11.687 | mV | ss_h
