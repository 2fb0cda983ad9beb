# pa60

pa60 is a 60 GHz power amplifier hard macro on IHP SG13G2 for short-range wireless backhaul. One npn13G2
cascode drives a 50 Ohm load from 57 to 66 GHz, from a 2.85 to 3.15 V supply, between -20 and 85 C. The
RANGE pin selects the high range for full link distance or a low-bias range that halves the core current
on short links.

The base of the common-base (CB) device is held by an emitter follower of 16 cells, fed from an rppd
divider whose lower leg holds two diode cells, with cap_cmim at the base node VB2 and a 4.2 mA pull-down.
The node absorbs the reverse base current of weak avalanche, so the CB device swings past BVceo toward
BVcbo while its base moves by a few millivolts.

```
                VCC ──┬──────────────────────────────┬──────────────── VCC
                      │ rppd divider, 2 diode cells   │ feed coil, 540 Ohm loading
                      │ 16-cell follower, 3 pF at VB2 │ damped cap_cmim decoupling
RFIN ── match_in ── CE base ── CE x30 ── CB x30 ── collector ── match_out ── RFOUT
             │ feed      └────────── pa_core ──────────┘
IREF ── ce_bias (x10 pre-mirror, 1 mA reference, 1:30, NMOS range switch)
RANGE ──┘
```

## Results at typical

Figures at tt (3.0 V, 27 C, RANGE at 1.2 V) from the schematic with the kit's models, made by the
testbenches of `signoff/pa60.toml` in `signoff run` and `make`. No figure comes from an extracted layout
yet, and none from the model.

| figure | bench | tt | limit |
|---|---|---|---|
| transducer gain at 60 GHz, high range | power_high | 19.2 dB | at least 8 dB |
| S21, 57 to 66 GHz, least | sparam | 18.4 dB | at least 8 dB |
| S11, 57 to 66 GHz, largest | sparam | -9.7 dB | at most -8 dB |
| S22, 57 to 66 GHz, largest | sparam | -10.7 dB | at most -8 dB |
| OP1dB at 60 GHz, high range | power_high | 13.1 dBm | at least 8 dBm |
| PAE at OP1dB, high range | power_high | 14.9 % | at least 10 % |
| mu, 1 to 120 GHz, least, high and low range | sparam | 1.068, 1.068 | above 1 |
| transducer gain at 60 GHz, low range | power_low | 17.0 dB | at least 5 dB |
| OP1dB at 60 GHz, low range | power_low | 9.2 dBm | at least 3 dBm |
| VB2 shift from idle to 2 dB compression, 85 C and 3.15 V | power_high | 10.8 mV | at most 30 mV |
| idle DC power, high range | dc | 110.5 mW | at most 180 mW |
| idle DC power, low range | dc | 64.7 mW | |
| low-range DC power over high-range DC power | dc | 0.585 | at most 0.65 |
| core current, high and low range | dc | 30.8 mA, 15.6 mA | |
| VB2, CB emitter | dc | 1.66 V, 0.79 V | |
| hottest junction | dc | 52 C | |

On the schematic every binding row of the specification that the transistors carry is also met at the
four other corners (slow_hot, slow_cold, fast_hot, fast_cold), and the supply points of the stability
rows. The least margins are S22 at slow_cold (-8.85 dB), S11 at slow_hot (-9.07 dB) and PAE at OP1dB at
slow_hot (11.7 %). The idle power row runs ten mismatch samples and reads up to 137 mW, because each RF
array is one kit instance with `m` and carries one cell's mismatch draw. What is still open is listed in
`signoff/pending`.

## Output load

The collector load comes from the load-pull sweep in `runs/loadpull/` (tt, slow_hot and fast_hot). Its
optimum is broad, and the recommended point is 9.4 + j20.6 Ohm at the collector with the feed coil in
parallel. `match_out` presents 12.2 + j19.5 Ohm at 60 GHz with the 50 Ohm load (an AC run of the block at
tt). Its extra conductance is the 540 Ohm loading, which is kept because no loss-free two-element match
held S22 under -8 dB at every corner. The power figures at slow_hot (11.5 dBm, 11.7 %) lie about 0.4 dB
and 1.4 points under the sweep's best for that reason.

## Use

| command | what it does |
|---|---|
| `make` | runs every testbench at tt on the schematic and prints the figures with their rows |
| `make check` | runs the measurement and netlist tests, then `signoff run` on each configuration in `signoff/` |
| `make loadpull` | records the load-pull sweep of the cascode over a lumped Q = 10 tuner in `runs/loadpull/` |
| `make cpu` | records the CPU seconds of each testbench at tt in `runs/cpu_seconds.csv` |

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45,
the IHP SG13G2 PDK under `$PDK_ROOT`, and Python 3 with numpy, scipy, scikit-rf, matplotlib and pytest
(`.ci/run` installs the Python packages). The last line that `signoff run` prints is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Ports

| port | direction | function |
|---|---|---|
| RFIN | input | 50 Ohm RF input, DC-blocked inside the macro |
| RFOUT | output | 50 Ohm RF output, DC-blocked inside the macro |
| VCC | supply | 2.85 to 3.15 V |
| GND | ground | common RF and DC ground |
| IREF | input | 100 uA reference current sunk into the macro from a source at VCC |
| RANGE | input | 1 (1.08 to 3.3 V) selects the high range, 0 (below 0.3 V) the low range; an open pin is pulled low |

## Blocks

| block | file | contents |
|---|---|---|
| core | `circuit/pa_core.sp` | CE and CB arrays of 30 npn13G2 cells, the CB base driver (divider, follower, pull-down) and its cap_cmim decoupling |
| CE bias | `circuit/ce_bias.sp` | input copy of IREF, x10 PMOS pre-mirror, 1 mA reference cell with an NMOS helper, range switch, 100 Ohm ballast |
| input match | `circuit/match_in.sp` | shunt coil at the pad, series cap_cmim, shunt coil to the RF-grounded bias feed |
| output match | `circuit/match_out.sp` | collector feed coil, 540 Ohm loading, series cap_cmim, 1.5 kOhm at the pad, damped supply decoupling |
| top | `circuit/pa60.sp` | connects the blocks |

Each coil is an inductor in series with the resistor that gives Q = 10 at 60 GHz, and stays outside the
drawn core. The testbenches feed VCC through 0.5 nH and 0.1 Ohm, RFIN from an EMF behind 50 Ohm, and load
RFOUT with 50 Ohm. The power testbenches step the available power from -25 dBm past 2 dB compression in
one transient, and `power_high` adds a 15 ns dwell at 2 dB compression for the VB2 shift. Design failures
met on the way are in `doc/failures.rst`, and the design review's cases with their tests in
`doc/design_review.rst`.
