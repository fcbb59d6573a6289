| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| project row: mean of the vint_lo trip points about vlo (architecture, Blocks, wcmp) | at least -10, at most 10 | 0.44843 | mV | ff_hot | 0.44843 | 0.44843 | met on the schematic |
| project row: vint_lo hysteresis at the fast corner, 1.71 V and 125 C | at least 5 | 0.29993 | mV | ff_hot temp=125 | 0.29993 | 0.29993 | missed on the schematic |
| project row: wcmp_offset_lo with device mismatch (architecture, Blocks, wcmp) | at least -10, at most 10 | 12.5 | mV | ff_hot sample 2 | -2.9039 | 12.5 | missed on the schematic |
