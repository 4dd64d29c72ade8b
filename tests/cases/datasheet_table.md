| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peak rail voltage, 2 kV HBM, typical (transistors) | at most 6 | 4.2624 | V | tt | 4.2624 | 4.2624 | met |
| Time the clamp current stays above 10% of its peak after the 7 V step, every corner (extracted) | at least 1 | 1.3868 | us | ss_rclow | 1.3868 | 4.4627 | met |
