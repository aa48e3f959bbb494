| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Smallest source-drain voltage of the OTA's pMOS current sources, pair and the pseudo-resistor bias | at least 100 | 177.44 | mV | ss_passives_low | 177.44 | 177.44 | met on the schematic |
| Pair source-well forward bias at 70 C | at most 0 | 71.59 | mV | ss_passives_low | 71.59 | 71.59 | missed on the schematic |
| Net input well current over 0.3 kT/q / R of the feedback pseudo-resistor | at most 1 | 0.00079152 |  | ss_passives_low | 0.00079152 | 0.00079152 | met on the schematic |
