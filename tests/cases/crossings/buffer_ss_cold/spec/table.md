| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output duty cycle at 650 MHz after correction, with mismatch \| schematic | at least 47, at most 53 | 50.2 | % | ss_cold sample 3 | 49.1 | 50.2 | met on the schematic |
| output duty cycle at 650 MHz after correction, slow and cold | at least 47, at most 53 |  | % |  |  |  | not measured |
