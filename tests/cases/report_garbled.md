| Row | Limit | Worst |
|---|---|---|
| Untrimmed code | 96 to 160 | 133 |
