| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 from 57 to 66 GHz, high range | at least 8 | 12.161 | dB | passives_fast_devices_slow | 12.161 | 16.101 | met on the schematic |
| S11 from 57 to 66 GHz, high range | at most -8 | -11.124 | dB | fast_hot_low_supply | -15.129 | -11.124 | met on the schematic |
| S22 from 57 to 66 GHz, high range | at most -8 | -8.8237 | dB | slow_cold_high_supply | -10.31 | -8.8237 | met on the schematic |
| least mu from 1 to 120 GHz, high range | at least 1 | 1.0187 |  | passives_slow_devices_fast vdd=2.85 | 1.0187 | 1.0369 | met on the schematic |
| least mu from 1 to 120 GHz, low range | at least 1 | 1.0164 |  | passives_slow_devices_fast vdd=2.85 | 1.0164 | 1.0344 | met on the schematic |
| least phase margin of the CE bias reference loop, both ranges | at least 45 | 52.051 | deg | fast_hot_low_supply | 52.051 | 60.085 | met on the schematic |
