| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Ton error, mid code | at least -5, at most 5 | -4.04 | % | ss_cold vin=1.7 | -4.04 | 2.4762 | met on the schematic |
| Ton sigma over mean | at most 0.04 | 0.0259 |  | tt vin=1.7, sigma/mean of 30 samples | 0.0259 | 0.0259 | met on the extracted layout |
