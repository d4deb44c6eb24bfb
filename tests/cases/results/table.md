| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Buffer swing | at least 0.6 | 0.727 | V | slow | 0.727 | 1.004 | met on the schematic |
| Integrated jitter | at most 2.0 | 1.25 | ps | slow | 1.25 | 1.25 | met on the schematic |
