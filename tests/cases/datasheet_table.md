| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain error of a test row | at most 0.3 | 0.0734 | % | ff_hot | 0.012 | 0.0734 | met on the schematic |
| Swing of a test row | at most 0.25 | 0.765 | V | ff_hot | 0.1 | 0.765 | failed on the schematic |
| Current of a test row, every sample | at most 150 | 105.2 | uA | tt sample 40 | 79.4 | 105.2 | met on the schematic |
