| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 60 GHz transducer gain by transient from a 50 Ohm source, high range | at least 8 | 12.264 | dB | slow_hot | 12.264 | 12.264 | met on the schematic |
| 60 GHz transducer gain by transient from a 50 Ohm source, high range | at least 8 | 12.264 | dB | slow_hot | 12.264 | 12.264 | met on the schematic |
| output 1 dB compression point at 60 GHz, high range | at least 8 | 11.361 | dBm | slow_hot | 11.361 | 11.361 | met on the schematic |
| power-added efficiency at OP1dB, 60 GHz, high range | at least 10 | 10.19 | % | slow_hot | 10.19 | 10.19 | met on the schematic |
| DC shift of the common-base device's base from idle to 2 dB compression at 60 GHz | at most 30 | 1.2415 | mV | slow_hot temp=85 vdd=3.15 | 1.2415 | 1.2415 | met on the schematic |
| OP1dB at 60 GHz, high range, mismatch samples | at least 8 | 11.025 | dBm | slow_hot sample 7 | 11.025 | 11.597 | met on the schematic |
| PAE at OP1dB, 60 GHz, high range, mismatch samples | at least 10 | 9.9303 | % | slow_hot sample 7 | 9.9303 | 10.401 | missed on the schematic |
