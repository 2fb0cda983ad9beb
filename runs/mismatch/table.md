| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 60 GHz transducer gain by transient from a 50 Ohm source, high range | at least 8 | 11.239 | dB | slow_hot | 11.239 | 11.239 | met on the schematic |
| 60 GHz transducer gain by transient from a 50 Ohm source, high range | at least 8 | 11.239 | dB | slow_hot | 11.239 | 11.239 | met on the schematic |
| output 1 dB compression point at 60 GHz, high range | at least 8 | 11.593 | dBm | slow_hot | 11.593 | 11.593 | met on the schematic |
| power-added efficiency at OP1dB, 60 GHz, high range | at least 10 | 10.812 | % | slow_hot | 10.812 | 10.812 | met on the schematic |
| DC shift of the common-base device's base from idle to 2 dB compression at 60 GHz | at most 30 | 0.6412 | mV | slow_hot temp=85 vdd=3.15 | 0.6412 | 0.6412 | met on the schematic |
| OP1dB at 60 GHz, high range, mismatch samples | at least 8 | 11.215 | dBm | slow_hot sample 4 | 11.215 | 12.071 | met on the schematic |
| PAE at OP1dB, 60 GHz, high range, mismatch samples | at least 10 | 10.457 | % | slow_hot sample 4 | 10.457 | 11.256 | met on the schematic |
