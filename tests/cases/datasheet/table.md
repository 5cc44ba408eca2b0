| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Trigger to output | at most 5 | 3.5 | ns | ss_cold vin=1.7 | 1 | 3.5 | met on the schematic |
| Phase margin | at least 50 | 72 | deg | tt | 72 | 72 | met |
| Ton sigma over mean | at most 0.04 | 0.0272 |  | tt vin=1.7, sigma/mean of 30 samples | 0.0272 | 0.0272 | met on the schematic |
| Detector threshold, every sample | at least 1.3 | 1.38 | V | tt sample 2 | 1.38 | 1.49 | met on the schematic |
| Model against transistors | at most 4 |  | % |  |  |  | not measured |
| A row of no group | at most 0 | 3 |  | tt | 3 | 3 | missed on the schematic |
