| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 60 GHz transducer gain by transient from a 50 Ohm source, high range | at least 8 | 13.279 | dB | slow_hot | 13.279 | 13.279 | met on the schematic |
| 60 GHz transducer gain by transient from a 50 Ohm source, high range | at least 8 | 13.279 | dB | slow_hot | 13.279 | 13.279 | met on the schematic |
| output 1 dB compression point at 60 GHz, high range | at least 8 | 10.037 | dBm | slow_hot | 10.037 | 10.037 | met on the schematic |
| power-added efficiency at OP1dB, 60 GHz, high range | at least 10 | 7.9269 | % | slow_hot | 7.9269 | 7.9269 | missed on the schematic |
| DC shift of the common-base device's base from idle to 2 dB compression at 60 GHz | at most 30 | 4.3888 | mV | slow_hot temp=85 vdd=3.15 | 4.3888 | 4.3888 | met on the schematic |
| OP1dB at 60 GHz, high range, mismatch samples | at least 8 | 9.7067 | dBm | slow_hot sample 7 | 9.7067 | 10.546 | met on the schematic |
| PAE at OP1dB, 60 GHz, high range, mismatch samples | at least 10 | 7.7183 | % | slow_hot sample 7 | 7.7183 | 8.4211 | missed on the schematic |
