| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 60 GHz transducer gain by transient from a 50 Ohm source, high range | at least 8 | 13.264 | dB | slow_hot | 13.264 | 13.264 | met on the schematic |
| 60 GHz transducer gain by transient from a 50 Ohm source, high range | at least 8 | 13.264 | dB | slow_hot | 13.264 | 13.264 | met on the schematic |
| output 1 dB compression point at 60 GHz, high range | at least 8 | 10.127 | dBm | slow_hot | 10.127 | 10.127 | met on the schematic |
| power-added efficiency at OP1dB, 60 GHz, high range | at least 10 | 8.0494 | % | slow_hot | 8.0494 | 8.0494 | missed on the schematic |
| DC shift of the common-base device's base from idle to 2 dB compression at 60 GHz | at most 30 | 5.018 | mV | slow_hot temp=85 vdd=3.15 | 5.018 | 5.018 | met on the schematic |
| OP1dB at 60 GHz, high range, mismatch samples | at least 8 | 9.8074 | dBm | slow_hot sample 7 | 9.8074 | 10.587 | met on the schematic |
| PAE at OP1dB, 60 GHz, high range, mismatch samples | at least 10 | 7.8491 | % | slow_hot sample 7 | 7.8491 | 8.4822 | missed on the schematic |
