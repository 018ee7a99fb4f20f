| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Read access | at most 8 | 6.043 | ns | ss_cold | 2.885 | 6.043 | met on the schematic |
| Hold static noise margin | at least 120 | 307.88 | mV | ff_hot va=0.9 sample 13 | 307.88 | 413.12 | met on the schematic |
| Model agreement | at most 15 |  | % |  |  |  | not measured |
