| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 60 GHz transducer gain by transient from a 50 Ohm source, high range | at least 8 | 12.227 | dB | slow_hot | 12.227 | 12.227 | met on the schematic |
| 60 GHz transducer gain by transient from a 50 Ohm source, high range | at least 8 | 12.227 | dB | slow_hot | 12.227 | 12.227 | met on the schematic |
| output 1 dB compression point at 60 GHz, high range | at least 8 | 11.365 | dBm | slow_hot | 11.365 | 11.365 | met on the schematic |
| power-added efficiency at OP1dB, 60 GHz, high range | at least 10 | 10.531 | % | slow_hot | 10.531 | 10.531 | met on the schematic |
| DC shift of the common-base device's base from idle to 2 dB compression at 60 GHz | at most 30 | 0.9754 | mV | slow_hot temp=85 vdd=3.15 | 0.9754 | 0.9754 | met on the schematic |
| OP1dB at 60 GHz, high range, mismatch samples | at least 8 | 11.072 | dBm | slow_hot sample 7 | 11.072 | 11.71 | met on the schematic |
| PAE at OP1dB, 60 GHz, high range, mismatch samples | at least 10 | 10.31 | % | slow_hot sample 6 | 10.31 | 10.863 | met on the schematic |
