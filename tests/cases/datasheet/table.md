| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency that any mode reaches inside the control window | at most 5.76 | 5.4838 | GHz | fast | 5.2746 | 5.4838 | met on the schematic |
| Static phase error at the detector inputs in lock, before trim | at least -25, at most 25 | -21.921 | ps | slow sample 2 | -21.921 | 19.459 | met on the schematic |
| Integrated rms jitter, 10 kHz to 100 MHz, estimated from device noise, N = 29 and N = 30 | at most 1.5 |  | ps |  |  |  | not measured |
| Closed-loop -3 dB bandwidth with the trimmed pump current, N = 29 and N = 30 | at least 2.5, at most 6 | 2.641 | MHz | slow | 2.641 | 5.641 | met on the schematic |
| Whole transistor loop from a 250 ps phase error to within 10 ps, held to the end | at most 1000 | 210 | ns | typ | 210 | 210 | met on the schematic |
| Output clock duty cycle at the stated spine load, ten transistor cycles | at least 45, at most 55 | 56.398 | % | slow | 50.854 | 56.398 | missed on the schematic |
| Supply power of the whole transistor loop in lock, the control logic left out | at most 34 | 22.986 | mW | typ | 22.986 | 22.986 | met on the schematic |
