| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 from 57 to 66 GHz, high range | at least 8 | 13.174 | dB | passives_fast_devices_slow | 13.174 | 16.644 | met on the schematic |
| S11 from 57 to 66 GHz, high range | at most -8 | -7.9254 | dB | passives_slow_devices_fast | -14.589 | -7.9254 | missed on the schematic |
| S22 from 57 to 66 GHz, high range | at most -8 | -6.7521 | dB | passives_slow_devices_fast | -12.005 | -6.7521 | missed on the schematic |
| least mu from 1 to 120 GHz, high range | at least 1 | 1.0213 |  | passives_slow_devices_fast vdd=2.85 | 1.0213 | 1.0345 | met on the schematic |
| least mu from 1 to 120 GHz, low range | at least 1 | 1.0214 |  | passives_slow_devices_fast vdd=2.85 | 1.0214 | 1.0346 | met on the schematic |
| least phase margin of the CE bias reference loop, both ranges | at least 45 | 68.843 | deg | passives_fast_devices_slow | 68.843 | 70.199 | met on the schematic |
