| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| oscillator, highest frequency over the integral window (schematic or extracted) | at least 690 |  | MHz |  |  |  | not measured |
