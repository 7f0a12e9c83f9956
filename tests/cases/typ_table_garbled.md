| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| self-checking bench of the sequencer around the model | at most 0 | 0
