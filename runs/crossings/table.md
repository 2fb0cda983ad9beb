| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 from 57 to 66 GHz, high range | at least 8 | 11.119 | dB | passives_fast_devices_slow | 11.119 | 14.766 | met on the schematic |
| S11 from 57 to 66 GHz, high range | at most -8 | -11.415 | dB | fast_hot_low_supply | -13.584 | -11.415 | met on the schematic |
| S22 from 57 to 66 GHz, high range | at most -8 | -9.5278 | dB | slow_cold_high_supply | -10.857 | -9.5278 | met on the schematic |
| least mu from 1 to 120 GHz, high range | at least 1 | 1.0285 |  | passives_slow_devices_fast vdd=2.85 | 1.0285 | 1.0461 | met on the schematic |
| least mu from 1 to 120 GHz, low range | at least 1 | 1.0216 |  | passives_slow_devices_fast vdd=2.85 | 1.0216 | 1.0391 | met on the schematic |
| least phase margin of the CE bias reference loop, both ranges | at least 45 | 52.012 | deg | fast_hot_low_supply | 52.012 | 60.022 | met on the schematic |
| current in the core's ground return at idle, high range, as a share of the core's supply current | at least 0.9 | 1.0825 |  | passives_slow_devices_fast | 1.0825 | 1.1091 | met on the schematic |
