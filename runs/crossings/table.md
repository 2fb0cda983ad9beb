| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 from 57 to 66 GHz, high range | at least 8 | 12.096 | dB | passives_fast_devices_slow | 12.096 | 16.089 | met on the schematic |
| S11 from 57 to 66 GHz, high range | at most -8 | -11.607 | dB | fast_hot_low_supply | -15.812 | -11.607 | met on the schematic |
| S22 from 57 to 66 GHz, high range | at most -8 | -8.7485 | dB | slow_cold_high_supply | -10.45 | -8.7485 | met on the schematic |
| least mu from 1 to 120 GHz, high range | at least 1 | 1.019 |  | passives_slow_devices_fast vdd=2.85 | 1.019 | 1.0369 | met on the schematic |
| least mu from 1 to 120 GHz, low range | at least 1 | 1.0166 |  | passives_slow_devices_fast vdd=2.85 | 1.0166 | 1.0343 | met on the schematic |
| least phase margin of the CE bias reference loop, both ranges | at least 45 | 52.039 | deg | fast_hot_low_supply | 52.039 | 60.068 | met on the schematic |
