| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Smallest source-drain voltage of the OTA's pMOS current sources, pair and the pseudo-resistor bias | at least 100 | 188.17 | mV | ff_low_supply | 188.17 | 188.17 | met on the schematic |
| Pair source-well forward bias at 70 C | at most 0 | -5.3162 | mV | ff_low_supply | -5.3162 | -5.3162 | met on the schematic |
| Net input well current over 0.3 kT/q / R of the feedback pseudo-resistor | at most 1 | 0.65432 |  | ff_low_supply | 0.65432 | 0.65432 | met on the schematic |
