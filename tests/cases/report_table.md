| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Untrimmed code at 128 nA, mid trim word, whole circuit on transistors | 96 to 160 | 133 | LSB | typical | 133 | 133 | met on the schematic |
| Start strobe to ready at full scale | at most 8 | 8.9 | us | slow | 5.2 | 8.9 | missed on the schematic, pending |
