| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Smallest source-drain voltage of the OTA's pMOS current sources, pair and the pseudo-resistor bias | at least 100 | 189.79 | mV | ss_hot | 189.79 | 189.79 | met on the schematic |
| Pair source-well forward bias at 70 C | at most 0 | -11.687 | mV | ss_hot | -11.687 | -11.687 | met on the schematic |
| Net input well current over 0.3 kT/q / R of the feedback pseudo-resistor | at most 1 | 1.0007 |  | ss_hot | 1.0007 | 1.0007 | missed on the schematic |
