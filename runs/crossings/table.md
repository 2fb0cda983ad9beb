| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 from 57 to 66 GHz, high range | at least 8 | 13.364 | dB | passives_fast_devices_slow | 13.364 | 16.815 | met on the schematic |
| S11 from 57 to 66 GHz, high range | at most -8 | -7.6391 | dB | passives_slow_devices_fast | -14.142 | -7.6391 | missed on the schematic |
| S22 from 57 to 66 GHz, high range | at most -8 | -7.157 | dB | passives_slow_devices_fast | -12.073 | -7.157 | missed on the schematic |
| least mu from 1 to 120 GHz, high range | at least 1 | 1.0267 |  | passives_slow_devices_fast vdd=2.85 | 1.0267 | 1.043 | met on the schematic |
| least mu from 1 to 120 GHz, low range | at least 1 | 1.0268 |  | passives_slow_devices_fast vdd=2.85 | 1.0268 | 1.043 | met on the schematic |
| least phase margin of the CE bias reference loop, both ranges | at least 45 | 52.046 | deg | fast_hot_low_supply | 52.046 | 60.087 | met on the schematic |
