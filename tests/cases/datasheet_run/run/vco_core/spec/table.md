| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| frequency span from code 0 to code 15 relative to its mean, extracted core alone | at least 40 | 48.5 | % | tt | 48.5 | 51.8 | met |
