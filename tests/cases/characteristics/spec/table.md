| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| amplifier gain | at least 50 | 55 | dB | ss_cold | 55 | 61.2 | met on the schematic |
| model against transistors | at most 40 | 31.5 | e | tt sample 2 | 12 | 31.5 | met on the schematic |
