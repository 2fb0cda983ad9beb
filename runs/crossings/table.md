| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 from 57 to 66 GHz, high range | at least 8 | 10.175 | dB | passives_fast_devices_slow | 10.175 | 14.991 | met on the schematic |
| S11 from 57 to 66 GHz, high range | at most -8 | -7.6152 | dB | passives_slow_devices_fast | -13.111 | -7.6152 | missed on the schematic |
| S22 from 57 to 66 GHz, high range | at most -8 | -7.5875 | dB | passives_slow_devices_fast | -10.522 | -7.5875 | missed on the schematic |
| least mu from 1 to 120 GHz, high range | at least 1 | 1.0886 |  | passives_slow_devices_fast vdd=2.85 | 1.0886 | 1.1276 | met on the schematic |
| least mu from 1 to 120 GHz, low range | at least 1 | 1.0923 |  | passives_slow_devices_fast vdd=2.85 | 1.0923 | 1.1292 | met on the schematic |
| least phase margin of the CE bias reference loop, both ranges | at least 45 | 68.857 | deg | passives_fast_devices_slow | 68.857 | 70.166 | met on the schematic |
