| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Smallest judged margin \|out - avg\| at the slicer, 1 mV input | at least 15 | 35.544 | mV | ss_hot | 35.544 | 35.544 | met on the schematic |
| Chip errors in 32 chips after the preamble at 1 mV, every corner | at most 0 | 0 |  | ss_hot | 0 | 0 | met on the schematic |
