| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peak rail voltage, 2 kV HBM, typical (transistors) | at most 6 | 4.2624 | V |
