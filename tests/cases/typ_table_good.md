| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| self-checking bench of the sequencer around the model | at most 0 | 0 |  | typ | 0 | 0 | met |
| square wave injected in the lo_i phase, I mode | at least -15, at most 15 | 0.0574 | % | typ | 0.0574 | 0.0574 | met on the schematic |
| input-referred DC offset at 18 dB | at least -3, at most 3 | 3.2 | mV | typ | -3.2 | 3.1 | missed |
