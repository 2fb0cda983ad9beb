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
                 VCC ──┬───────────────────────────────────┬──────────── VCC
                       │ rppd divider, 2 diode cells        │ feed coil
                       │ 16-cell follower                   │ damped cap_cmim decoupling
          ┌─ lower row base ── CE x15 ── CB x15 ─┐          │
RFIN ── match_in                                  ├── collector ── match_out ── RFOUT
          └─ upper row base ── CE x15 ── CB x15 ─┘
              │ feed      100 fF cap_cmim at each CB base
              │           └──────────── pa_core (drawn) ────────────┘
IREF ── ce_bias (NMOS copy, x20 pre-mirror, two 1 mA reference cells, NMOS range switch)
RANGE ──┘
```

## Results

Worst figure over the five corners (tt, slow_hot, slow_cold, fast_hot, fast_cold) of `signoff run
signoff/pa60.toml`, the run that CI makes. The core is the drawn and extracted `pa_core` (capacitance only), and the
matches and the CE bias are schematic blocks with the kit's models. The stability rows also run at 2.85,
3.0 and 3.15 V at every corner, the VB2 shift at 85 C and 3.15 V, and the DC rows take ten mismatch
samples at tt. The model rows come from the Verilog-A model, fitted at each corner to that run's own
transistor sweeps. The datasheet (`doc/datasheet.rst`) gives min, typical and max of every row.

| figure | extracted view (bench, worst, where) | wired view (bench, worst, where) | limit |
|---|---|---|---|
| transducer gain at 60 GHz, high range | power_high, 13.3 dB, slow_hot | | at least 8 dB |
| S21, 57 to 66 GHz, least | sparam, 12.5 dB, slow_hot | wired_sparam, 10.3 dB, slow_hot | at least 8 dB |
| S11, 57 to 66 GHz, largest | sparam, -9.24 dB, fast_cold | wired_sparam, -9.02 dB, slow_hot | at most -8 dB |
| S22, 57 to 66 GHz, largest | sparam, -9.07 dB, fast_cold | wired_sparam, -9.07 dB, slow_cold | at most -8 dB |
| OP1dB at 60 GHz, high range | power_high, 10.0 dBm, slow_hot | wired_power, 9.77 dBm, slow_hot | at least 8 dBm |
| PAE at OP1dB, high range | power_high, **7.93 %, missed**, slow_hot | wired_power, **8.15 %, missed**, slow_hot | at least 10 % |
| mu, 1 to 120 GHz | sparam, 1.0269 both ranges, slow_hot 2.85 V | wired_sparam at twice the table, 1.0251, slow_hot | above 1 |
| bias loop phase margin, both ranges | bias_loop, 52.1 deg, fast_hot | not run | at least 45 deg |
| transducer gain at 60 GHz, low range | power_low, 10.6 dB, slow_hot | not run | at least 5 dB |
| OP1dB at 60 GHz, low range | power_low, 6.12 dBm, slow_cold | not run | at least 3 dBm |
| VB2 shift, idle to 2 dB compression | power_high, 14.0 mV, fast_hot 85 C 3.15 V | not run | at most 30 mV |
| idle DC power, high range | dc, 122.6 mW, tt sample 4 | not run | at most 180 mW |
| low-range over high-range DC power | dc, 0.635, tt sample 7 | not run | at most 0.65 |
| core current, high and low range | dc, 27.6 to 33.7 mA and 15.2 to 17.5 mA, tt | not run | 24 to 38 mA, 12 to 19 mA |
| model against transistors, gain up to 1 dB compression | model, 0.35 dB, tt | | at most 0.5 dB |
| model small-signal gain, high range | model, 13.3 dB, slow_hot | | at least 8 dB |
| model OP1dB, high range | model, 9.99 dBm, slow_cold | | at least 8 dBm |
| Psat and peak PAE, model (stretch) | model, 16.3 dBm and **16.8 %**, tt | | 14 dBm, 20 % |

Figures come from `make release` on this design (`runs/release/`, `signoff run signoff/pa60.toml
--release`, extracted core, or the wired view of `bench/wired.py`), whose specification rows took 1123 s
and faults 383 s on 8 cores; `.ci/run` makes the same run without the release bars. PAE at OP1dB misses in
both views and stands in `signoff/pending`. The peak-PAE stretch row misses too and gates nothing. All four
faults are caught, and pa_core reads SIGNOFF PASS. The clean-clone `.ci/run` of the revision before this
text took 1670 s on 8 cores (specification rows 1184 s, faults 425 s) and gave the same figures. The power
figures come from 1 ns drive steps at an ngspice reltol of 1e-4; the tighter tolerance took PAE at OP1dB
at slow_hot from 8.05 % to 7.95 % and the shorter steps to 7.93 % (design failures, "Newton tolerance
drifting the power sweep").

## Layout

![drawn core](doc/pa_core_layout.png)

`layout/pa_core.py` draws the core with klayout.db (`make gds` writes `build/pa_core.gds`), 198.4 by
70.4 um. Two mirrored rows of 15 cascode pairs face the collector strap on TopMetal2 in the middle, with
the CE cells under their TopMetal1 ground straps at the long edges. The number of cascode cells is one
constant of the script (`CASCODES`). Each row's CE base bus is a Metal2 to Metal4 strap, 4.6 um wide,
under its ground strap. It is fed at the row's middle column from a base port of its own, a TopMetal1
island just outside the ground strap, 2.8 pH from the bus and 0.58 Ohm from the farthest CE branch. The
input match joins the two ports, because a feed across the array put tens of pH in series with a base
of about 1 Ohm (see the design failures). The collector leaves the middle of its strap over the upper
row as a TopMetal2 exit 24 um wide (5.8 pH), 0.19 Ohm from the farthest CB riser.

Each CB cell carries its own 100 fF decoupling unit whose bottom plate is tied on Metal5 to the emitter
stack of the CE cell below it. The follower, divider, diode cells, pull-down and the 1 pF follower-base
capacitor sit in the middle band. The cell pitch of 11.3 um keeps the heating that the centre CB cell
receives from the other 59 cells at 1.84 kK/W, 16 % of its own rth. `signoff/pa_core.toml` holds the
core's DRC, LVS and one row on the core alone, and the layout fault (one unit's ground tie left open).

The extracted wiring capacitance is 93 fF on each base row, 87 fF on the collector and 89 fF on the CB
emitter. The wide base buses carry most of the base's share.

## Wired view

At 60 GHz every path that carries RF current is a circuit element, and capacitance extraction merges
each net into one node. The layout script therefore writes `layout/wiring.csv` (generated, committed
with its generator), with a row for every such path: each CE base's landing and neck, the base buses
and their port drops, each CB riser, the collector strap and its exit, each decoupling unit's loop, the
CB base strap and the VB2 hub, the follower and pull-down feeds, the decoupling ties, the emitter stacks
and the ground straps. Each row gives the path's net, ends, layers, drawn length, width and area, its
resistance from the kit's typical sheet and cut resistance, and its inductance from L' = mu0 h / (w + 2 h),
with h the height of the path's middle over the plane that returns its current (the silicon, or a
TopMetal1 ground strap or plate below it). Mutual inductance is left out.

The `wired_sparam` and `wired_power` testbenches (`bench/wired.py`, `bench/power.py --wired`) insert
every row as a resistor and an inductor into a copy of the schematic core and place every extracted
capacitor once between its own two nets. Each end of a capacitor is split over its net's path nodes by
drawn area, and the pieces of the two ends are paired in order along the array, so no coupling
capacitor is grounded. A net with no paths keeps its own node. Each run checks that the capacitance
between every pair of nets equals the extraction's. The wired view is the design's prediction of
silicon, and the extracted view is what the locked rows judge. `make margins` records mu to 300 GHz in
the wired view with every inductance of the table and the ground return scaled from 0 to 4
(`runs/margins/values.txt`).

The matches were fitted by `make fit`: `bench/core_sparam.py` measures the core as a five-port (both base
rows, collector, supply and bias feed) at every corner in both views, and `fit/matches.py` searches the
element values for the largest share of the collector's 60 GHz power reaching the load, with S11 and S22
of at most -9 dB in both views at every corner, S21 of at least 9 dB and at least 42 Ohm presented to the
collector. `runs/fit/values.txt` keeps the values and each element's share: 51.1 % reaches the load, and
the feed coil takes 27.3 %, the series coil 12.8 %, the pad coil 5.4 %, the loading and the pad resistor
3.2 %. No other order of the network holds S22 in both views with more (see the design failures).

`make views` (`runs/views/`) reads the core's Y-parameters at 60 GHz at slow_hot in both views, and in the
wired view with each group of wiring rows taken out in turn. The extracted collector is 172 fF and the wired
one 228 fF; taking out only the inductance of the collector path (the CB risers, the strap and its exit,
about 10 pH in all) brings the wired collector back to 170.5 fF. The two views therefore want different
coils and loads at the collector, and a match that holds S22 in both is a compromise (design failures,
"Presented load pulling the two views apart").

## Operating point and compression

Each cell carries about 1 mA (29 to 32 mA in the core at idle over the corners). VB2 sits at 1.57 V at
slow_hot, so the collector has 1.28 V of room above the CB knee at 2.85 V. `make compression`
(`runs/compression/`) prints the gain of each stage, the DC levels and the headroom against drive at
slow_hot. At OP1dB the collector trough reaches VB2 and the collector's fundamental current approaches
the core's DC current, so the stage is at its knee and its class-A current limit together, and the CE base
level moves by only 3 mV (the ballast of the CE bias is 40 Ohm for that). `make thermal` settles every
cell's thermal node at 2 dB compression at fast_hot and 3.15 V with the heating of its neighbours: the
hottest CB junction is 111.6 C there (1.92 mW a cell) and 117.2 C at idle, within the model's 125 C. The
CB bases draw no reverse current on average at that point, against a 5.3 mA pull-down, and the overhead
(follower, divider and CE bias) is 12.6 % of the supply at OP1dB, over the plan's 12 % (open in the
pending list). `make ruggedness` drives the amplifier
at fast_hot and 3.15 V into loads of VSWR up to 4 at four phases. At the drive of 2 dB compression every
load up to VSWR 4 keeps the junction within 125 C, at 3 dB more drive loads up to VSWR 3 do, and at 6 dB
more drive even 50 Ohm takes the hottest junction to 128 C. The CB collector-base peak reaches at most 4.86 V,
under the model's 5.1 V.

`make loadpull` (`runs/loadpull/`) loads the collector of the wired core with a lumped Q = 10 tuner in
place of the output match at tt, slow_hot and fast_hot, 37 loads a corner. At slow_hot the best PAE at
OP1dB is 14.2 % with 12.3 dBm, at 23.7 Ohm in parallel at the collector with the feed coil, and no load
of the grid holds S22 to -8 dB with the tuner as the match. `make loadpull-extracted` (`runs/loadpull_extracted/`) does the
same on the extracted core at slow_hot: its best is 12.0 % with 11.73 dBm at 35.2 Ohm, with the loads within
one point between 32 and 41 Ohm. Networks fitted to present 25 and 32 Ohm with
S11 and S22 at -9 dB raise PAE at OP1dB at slow_hot in the wired view to 9.78 and 9.51 % but lower it in
the extracted view to 5.90 and 7.12 %, so the 42 Ohm network stays (design failures, "Presented load
pulling the two views apart"). These are `power_high` and `wired_power` runs at slow_hot on trial copies
of the matches, not the landed design, made with the testbenches' earlier reltol of 1e-3 and 1.5 ns steps.

## Use

| command | what it does |
|---|---|
| `make` | compiles the model, draws the core and runs every testbench at tt, printing the figures with their rows |
| `make osdi` | compiles `model/pa60.va` with OpenVAF into `build/pa60.osdi` |
| `make check` | runs the measurement and netlist tests, then `signoff run` on each configuration in `signoff/` |
| `make release` | runs `signoff run --release` on each configuration and keeps each verdict in `runs/release/` |
| `make loadpull` | records the load-pull sweep of the wired core over a lumped Q = 10 tuner at tt, slow_hot and fast_hot in `runs/loadpull/` |
| `make loadpull-extracted` | records the same sweep on the extracted core at slow_hot in `runs/loadpull_extracted/` |
| `make gds` | draws the core into `build/pa_core.gds`; `make layout-png` renders `doc/pa_core_layout.png` |
| `make cpu` | records the CPU seconds of each testbench at tt in `runs/cpu_seconds.csv` |
| `make margins` | records mu to 300 GHz in the wired view with the wiring table scaled 0 to 4 in `runs/margins/` |
| `make fit` | measures the core's five-port data at every corner in both views and fits the match values for efficiency (`runs/fit/values.txt`) |
| `make views` | records the core's collector and base admittance at 60 GHz at slow_hot in both views and with each group of wiring rows taken out, in `runs/views/` |
| `make compression` | records the gain of each stage, the DC levels and the headroom against drive at slow_hot in `runs/compression/` |
| `make mismatch` | records OP1dB and PAE at OP1dB over ten mismatch samples at slow_hot in `runs/mismatch/` |
| `make crossings` | records the shortest testbenches at the crossings of the specification's ranges in `runs/crossings/` |
| `make thermal` | records the settled junctions, dissipation and base currents at 2 dB compression at fast_hot, 3.15 V, with each cell heated by its neighbours, in `runs/thermal/` |
| `make ruggedness` | records the collector-base peak and the junction against load VSWR and overdrive at fast_hot in `runs/ruggedness/` |
| `make datasheet` | after `make check`, draws the datasheet's curves into `doc/datasheet/` and writes its generated tables |
| `make touchstone` | writes S-parameters of both ranges at tt to `build/touchstone/` for users |

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45,
OpenVAF, the IHP SG13G2 PDK under `$PDK_ROOT`, and Python 3 with numpy, scipy, scikit-rf, matplotlib and pytest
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
| core (drawn) | `circuit/pa_core.sp` | two rows of 15 CE and 15 CB npn13G2 cells, one instance a cell, each row with its own base port, a 100 fF cap_cmim unit at each CB base, the CB base driver (divider of equal rppd units, 16-cell follower, pull-down) |
| CE bias | `circuit/ce_bias.sp` | NMOS copy of IREF, x20 PMOS pre-mirror, two 1 mA reference cells a range with an NMOS helper, range switch, 40 Ohm ballast; the reference loop is brought out as two ports |
| input match | `circuit/match_in.sp` | shunt coil at the pad, then one branch a core row: series cap_cmim and shunt coil to the RF-grounded bias feed |
| output match | `circuit/match_out.sp` | collector feed coil, 2.7 kOhm loading, series cap_cmim and coil, shunt cap_cmim, coil and 1.5 kOhm at the pad, damped supply decoupling |
| top | `circuit/pa60.sp` | connects the blocks, joins the bias loop, and holds the core's ground return (`wire_scale`) |
| model | `model/pa60.va` | Verilog-A model for system simulation: Rapp AM-AM on a mean-square envelope, supply current Iq + kdc A_out, one parameter set a range |

Each coil is an inductor in series with the resistor that gives Q = 10 at 60 GHz, and stays outside the
drawn core. The testbenches feed VCC through 0.5 nH and 0.1 Ohm, RFIN from an EMF behind 50 Ohm, and load
RFOUT with 50 Ohm. The power testbenches step the available power from -25 dBm and then from -12 dBm in
1 dB steps of 1 ns in one transient to +5 dBm, measured over each step's last 0.6 ns. A run that needs
only its 1 dB point stops a step or two past it at every corner (the full sweep follows where that falls
short). `power_high` adds a 15 ns dwell at 2 dB compression for the VB2 shift at that row's 85 C and
3.15 V. The
`model` testbench sweeps each range on the transistors from -25 dBm and then -16 to +8 dBm in 1.5 dB
steps, the two ranges side by side, fits G, Vsat, p, Iq and kdc, writes them to `fit.params` in its run
folder, and runs the model through the same source and load on into deep saturation. Every simulation
runs at an ngspice reltol of 1e-4, because the default 1e-3 let the sweeps' rectified supply current
drift with the number of time points (design failures, "Newton tolerance drifting the power sweep"). Design failures
met on the way are in `doc/failures.rst`, and the design review's cases with their tests in
`doc/design_review.rst`.
