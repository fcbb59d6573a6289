| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| project row: least overlap of up and dn over the phase-error sweep, so no dead zone (architecture, Blocks, pfd) | at least 150 | 487.7 | ps | ss_cold | 487.7 | 487.7 | met on the schematic |
