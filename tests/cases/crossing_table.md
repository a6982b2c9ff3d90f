| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output voltage | at least 1.128, at most 1.272 | 1.2 | V | ss_cold iload=0 | 1.19 | 1.2 | met on the schematic |
| Phase margin | at least 50 | 42 | deg | ss_cold iload=0.01 esr=0.01 | 42 | 61 | missed on the schematic |
