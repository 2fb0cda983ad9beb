# pa60

pa60 is a 60 GHz power amplifier hard macro on IHP SG13G2 for short-range wireless backhaul. One npn13G2
cascode drives a 50 Ohm load from 57 to 66 GHz, from a 2.85 to 3.15 V supply, between -20 and 85 C. The
RANGE pin selects the high range for full link distance or a low-bias range that halves the core current
on short links.

The base of the common-base (CB) device is held by an emitter follower of 16 cells, fed from an rppd
divider whose lower leg holds two chains of two diode cells, with cap_cmim at the base node VB2 and a
670 Ohm pull-down (2.1 to 2.9 mA over the corners). The node absorbs the reverse base current of weak
avalanche, so the CB device swings past BVceo toward BVcbo while its base moves by a few millivolts.

```
                 VCC ──┬────────────────────────────────────┬──────────────── VCC
                       │ rppd divider, 2 x 2 diode cells     │ three feed coils
                       │ 16-cell follower                    │ damped cap_cmim decoupling
          ┌─ lower row base ── CE x15 ── CB x15 ─┐   coll1 ─┤
RFIN ── match_in                                  ├─ coll2 ─┼─ dc blocks, combiner ── RFOUT
          └─ upper row base ── CE x15 ── CB x15 ─┘   coll3 ─┘            │
              │ feed      100 fF cap_cmim at each CB base                 │
              │           └──── pa_core (drawn), three collector sections ┘
              └───────────── feedback: 4 fF cap_cmim and rppd to each row ──┘
IREF ── ce_bias (NMOS copy, x20 pre-mirror, two 1 mA reference cells, NMOS range switch)
RANGE ──┘
GND ── 0.6 pH return ── core ground straps (core, base feed and supply decoupling)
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
| transducer gain at 60 GHz, high range | power_high, 11.2 dB, slow_hot | | at least 8 dB |
| S21, 57 to 66 GHz, least | sparam, 10.0 dB, slow_hot | wired_sparam, 9.0 dB, slow_hot | at least 8 dB |
| S11, 57 to 66 GHz, largest | sparam, -10.55 dB, fast_cold | wired_sparam, -8.52 dB, fast_cold | at most -8 dB |
| S22, 57 to 66 GHz, largest | sparam, -9.22 dB, slow_hot | wired_sparam, -8.53 dB, fast_hot | at most -8 dB |
| OP1dB at 60 GHz, high range | power_high, 11.5 dBm, slow_cold | wired_power, 11.4 dBm, slow_cold | at least 8 dBm |
| PAE at OP1dB, high range | power_high, 10.81 %, slow_hot | wired_power, 10.84 %, slow_hot | at least 10 % |
| mu, 1 to 120 GHz | sparam, 1.0268 low range, fast_hot 2.85 V | wired_sparam at twice the table and the return, 1.0144, fast_cold | above 1 |
| bias loop phase margin, both ranges | bias_loop, 52.1 deg, fast_hot | not run | at least 45 deg |
| transducer gain at 60 GHz, low range | power_low, 9.3 dB, slow_hot | not run | at least 5 dB |
| OP1dB at 60 GHz, low range | power_low, 9.94 dBm, slow_cold | not run | at least 3 dBm |
| VB2 shift, idle to 2 dB compression | power_high, 10.4 mV, fast_hot 85 C 3.15 V | not run | at most 30 mV |
| idle DC power, high range | dc, 122.3 mW, tt sample 8 | not run | at most 180 mW |
| low-range over high-range DC power | dc, 0.608, tt sample 10 | not run | at most 0.65 |
| core current, high and low range | dc, 27.3 to 35.3 mA and 14.4 to 17.3 mA, tt | not run | 24 to 38 mA, 12 to 19 mA |
| ground return current over core current, idle | dc, 1.085, slow_cold | not run | at least 0.9 |
| ringing after power-up, no drive | powerup, 0.0085 mV at RFOUT, fast_cold; the odd mode of the sections is excited only by their asymmetry | not run | at most 1 mV |
| model against transistors, gain up to 1 dB compression | model, 0.24 dB, fast_hot | | at most 0.5 dB |
| model small-signal gain, high range | model, 11.2 dB, slow_hot | | at least 8 dB |
| model OP1dB, high range | model, 11.4 dBm, slow_cold | | at least 8 dBm |
| Psat and peak PAE, model (stretch) | model, 17.3 dBm and 21.3 %, tt | | 14 dBm, 20 % |

Figures come from a whole `signoff run signoff/pa60.toml --release` on this design (extracted core, or the
wired view of `bench/wired.py`) made by `make release`, whose specification rows took 1149 s and faults 491 s
on 8 cores, with other records running beside it. Every row is met, all five faults are caught, and the
release run reads SIGNOFF PASS for pa60 and for pa_core (`runs/release/`). Ten mismatch samples of the
power sweep at slow_hot (`make mismatch`) read PAE at OP1dB of 10.46 to 11.26 %, all over the row's 10 %,
and the nominal 10.81 % meets the plan's aim of 10.8 %. The power figures come from 1 ns drive steps at an
ngspice reltol of 1e-4 (design failures, "Newton tolerance drifting the power sweep"). The
clean-clone `.ci/run` of this design (git clone, HOME an empty folder, CI=true, 8 cores) took 1493 s, read
SIGNOFF PASS for both configurations with 293 tests passed, and gave the same figures.

## Layout

![drawn core](doc/pa_core_layout.png)

`layout/pa_core.py` draws the core with klayout.db (`make gds` writes `build/pa_core.gds`), 198.4 by
70.4 um. Two mirrored rows of 15 cascode pairs face the collector strap on TopMetal2 in the middle, with
the CE cells under their TopMetal1 ground straps at the long edges. The number of cascode cells is one
constant of the script (`CASCODES`). Each row's CE base bus is a Metal2 to Metal4 strap, 4.6 um wide,
under its ground strap. It is fed at the row's middle column from a base port of its own, a TopMetal1
island just outside the ground strap, 2.8 pH from the bus and 0.58 Ohm from the farthest CE branch. The
input match joins the two ports, because a feed across the array put tens of pH in series with a base
of about 1 Ohm (see the design failures). The collector strap is cut into three sections of five columns,
each with its port (coll1, coll2, coll3) on the strap at its middle column, where the output network's
feed coil and dc block of that section join. A section's port is 4.9 Ohm from its farthest CB collector,
most of it in the riser's cut stacks, which are as wide as the cell's collector pin.

Each CB cell carries its own 100 fF decoupling unit whose bottom plate is tied on Metal5 to the emitter
stack of the CE cell below it. The follower, divider, diode cells, pull-down and the 1 pF follower-base
capacitor sit in the middle band. The cell pitch of 11.3 um keeps the heating that the centre CB cell
receives from the other 59 cells at 1.84 kK/W, 16 % of its own rth. `signoff/pa_core.toml` holds the
core's DRC, LVS and one row on the core alone, and the layout fault (one unit's ground tie left open).

The extracted wiring capacitance is 93 fF on each base row, 106 fF on the three collector sections
together and 90 fF on the CB emitter. The wide base buses carry most of the base's share, and the risers
about 30 fF of the collector's, against 13 Ohm a riser before they were widened.

## Ground return

The core's ground straps reach the macro's GND through `lret` and `rret` in `circuit/pa60.sp`, 0.44 pH by
the wiring estimate of the two TopMetal1 straps (196 um wide, 20 um to the macro ground), simulated at 0.6 pH
with 2 mOhm. The core's ground port and its label are named `core_gnd`, because ngspice takes a node named gnd
as node 0 inside a subcircuit too. The `ground_return` row holds the return's idle current to at least 90 % of
the core's supply current (it reads 1.085 or more, since the follower and divider return there as well), and a
planted fault names the port gnd again.

The supply decoupling at the feed coils' cold end and the base feed's decoupling tie to the core's straps, so
the RF current of the feed coils and of the base coils closes beside the emitters. The ports' own current still
crosses the return, and above 100 GHz, where both ports are nearly lossless, it couples the output to the
input. A branch at the RFIN pad damps that range: a 100 pH coil with its Q = 10 resistor, a 20 Ohm rppd and an
18 fF cap_cmim, series resonant at 120 GHz. With it mu holds 1.027 or more up to 120 GHz on the extracted core
(`mu_low`), and opening it on a trial copy of the `sparam` deck gives back about 1 dB of S21 at slow_hot but
takes mu to 0.965 at fast_cold. Above 120 GHz the return still takes mu under 1 (0.898 at 251 GHz at
fast_cold on the extracted core, 0.945 at 193 GHz in the wired view), which the pending list keeps open. The
specification's rows end at 120 GHz.

## Wired view

At 60 GHz every path that carries RF current is a circuit element, and capacitance extraction merges
each net into one node. The layout script therefore writes `layout/wiring.csv` (generated, committed
with its generator), with a row for every such path: each CE base's landing and neck, the base buses
and their port drops, each CB riser, the strap of each collector section, each decoupling unit's loop, the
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
the wired view with every inductance of the table, the match's lines and the ground return scaled from 0 to 4
(`runs/margins/values.txt`). Without the inductances mu stays at 1.007 or more. At the estimates its least is
0.945, at 193 GHz at fast_cold, and the dip moves down to 97 GHz at four times them, where it reads 0.922.

The matches were fitted by `make fit`: `bench/core_sparam.py` measures the core as a seven-port (both
base rows, the three collector sections, supply and bias feed) with its ground return and the decoupling on
its straps, at every corner and at the four crossings in both views, and `fit/matches.py` searches the element values for the largest share of the collectors' 60 GHz
power reaching the load, with S11 and S22 of at most -8.5 dB in both views at all nine, S21 of at least
9 dB and at least 38 Ohm presented to the three collectors together. The three feed coils are one value,
and the centre section's dc block has the reactance of an outer one plus its combiner line, so each
section sees the same load. `runs/fit/values.txt` keeps the values and each element's share at 60 GHz:
64.8 % reaches the load, and the feed coils take 27.6 %, the feedback 3.0 %, the pad resistor 2.1 % and
the lines and dc blocks 2.5 %. The fit's nodal model takes the kit's cap_cmim and rppd at each corner,
including the end capacitance of the feedback and damping rppd, and reads S11 and S22 within 0.02 dB of
`sparam` and `wired_sparam`. The wired view's least S21, 9.0 dB at slow_hot, sits on the fit's gain floor.

`make views` (`runs/views/`) reads the core's Y-parameters at 60 GHz with the three sections driven
together and the other ports held to the core's own ground (the return lies outside the drawing and is the
same in both views), at every corner in both views, and at slow_hot in the wired view with each group of
wiring rows taken out in turn. The wired collector lies within 1.4 % of the extracted one at every corner (192.1 fF
against 189.4 fF at slow_hot), so one network serves both views. The centre-fed strap of the drawing
before put about 10 pH between the devices and the match's join and read 228 fF against 172 fF (design
failures, "Collector split into sections for one collector node").

## Operating point and compression

Each cell carries about 1 mA (29 to 32 mA in the core at idle over the corners). VB2 sits at 1.57 V at
slow_hot, so the collector has 1.28 V of room above the CB knee at 2.85 V. `make compression`
(`runs/compression/`) prints the gain of each stage, the DC levels and the headroom against drive at
slow_hot. At OP1dB the collector trough reaches VB2 and the collector's fundamental current approaches
the core's DC current, so the stage is at its knee and its class-A current limit together, and the CE base
level moves by only 3 mV (the ballast of the CE bias is 40 Ohm for that). `make thermal` settles every
cell's thermal node at 2 dB compression at fast_hot and 3.15 V with the heating of its neighbours: the
hottest CB junction is 116.5 C there (2.34 mW a cell, 17.2 dBm out) and 117.3 C at idle, within the model's
125 C. The CB bases push 99 uA out on the sum at that point, against the 3.05 mA that the pull-down draws
there, and the overhead (follower, divider and CE bias) is 9.0 % of the supply at OP1dB. `make ruggedness`
drives the amplifier at fast_hot and 3.15 V into loads of VSWR up to 4 at four phases. At the drive of
2 dB compression the junction stays within 125 C up to VSWR 1.5 at every phase (VSWR 4 at 0, 90 and 270
degrees, 1.5 at 180 degrees, where VSWR 2 reaches 128.0 C), and at 3 dB more drive only 50 Ohm passes
(122.8 C), because the sectioned core delivers 1.4 dB more at 2 dB compression than the drawing before. The
CB collector-base peak reaches at most 4.77 V, under the model's 5.1 V. The summed reverse base current of
the CB cells is at most 619 uA within VSWR 3 and 3 dB over 2 dB compression, and the pull-down carries about
five times it.

The load-pull records (`make loadpull`, `make loadpull-extracted`) give each collector section its own feed
path and its own copy of the Q = 10 tuner at three times the grid's load. The three feed paths in parallel
shunt the joined collectors with about 25 pH, so the grid of 37 loads is centred on capacitive tuners
(reflection -0.3 - j0.375), and the drive goes on to +5 dBm, because at fast_hot the loads near the optimum
compress by 1 dB only at 1.9 to 3.3 dBm available. Each record's README gives the optima of every corner and
whether they lie inside the grid. At slow_hot both optima fall on one grid point in the wired view, and on
neighbouring points in the extracted view:

| view | optimum | PAE at OP1dB | OP1dB | collector load, series form | parallel form |
|---|---|---|---|---|---|
| wired | both | 10.9 % | 11.60 dBm | 4.0 + j10.4 Ohm | 31.0 Ohm with -222.5 fF |
| extracted | PAE at OP1dB | 10.7 % | 11.47 dBm | 4.2 + j11.2 Ohm | 33.9 Ohm with -208 fF |
| extracted | OP1dB | 10.7 % | 11.51 dBm | 4.0 + j10.4 Ohm | 31.0 Ohm with -222.5 fF |

The two views' PAE optima lie 7 % apart as impedances, and their parallel resistance 9 %. They sit on
neighbouring grid points, 14.5 fF apart, because PAE changes little along the capacitance, and the loads
within 1 point of the best PAE lie between 27 and 41 Ohm in both views. The landed network presents 38.2 Ohm
with -173 fF (`runs/fit/values.txt`, and the fit's nodal model for the capacitance), chosen from the power
testbenches at slow_hot for S22 and gain as well as PAE (design failures, "Collector split into sections for
one collector node"), and the power testbenches read 10.81 % and 10.84 % with it at slow_hot.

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
| `make margins` | records mu to 300 GHz in the wired view with the wiring table and the ground return scaled 0 to 4 in `runs/margins/` |
| `make fit` | measures the core's seven-port data at every corner and crossing in both views and fits the match values for efficiency (`runs/fit/values.txt`); `FIT_J=2` limits it to two ngspice runs at once |
| `make views` | records the core's collector and base admittance at 60 GHz in both views at every corner, and at slow_hot with each group of wiring rows taken out, in `runs/views/` |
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
| core (drawn) | `circuit/pa_core.sp` | two rows of 15 CE and 15 CB npn13G2 cells, one instance a cell, each row with its own base port, the collectors in three sections of ten cells with a port each, a 100 fF cap_cmim unit at each CB base, the CB base driver (divider of equal rppd units over two diode chains, 16-cell follower, 670 Ohm pull-down), its ground port `core_gnd` |
| CE bias | `circuit/ce_bias.sp` | NMOS copy of IREF, x20 PMOS pre-mirror, two 1 mA reference cells a range with an NMOS helper, range switch, 40 Ohm ballast; the reference loop is brought out as two ports |
| input match | `circuit/match_in.sp` | shunt coil at the pad, a damping branch at the pad series resonant at 120 GHz, then one branch a core row: series cap_cmim and shunt coil to the bias feed, whose decoupling ties to the core's ground |
| output match | `circuit/match_out.sp` | a feed line and feed coil and a block line and cap_cmim dc block for each collector section, the combiner lines, 1.5 kOhm at the pad, damped supply decoupling on the core's ground |
| feedback | `circuit/feedback.sp` | one branch to each CE base row from RFOUT, a 4 fF cap_cmim and a 293 Ohm rppd |
| top | `circuit/pa60.sp` | connects the blocks, joins the bias loop, and holds the core's ground return (`wire_scale`), which carries the core's current |
| model | `model/pa60.va` | Verilog-A model for system simulation: Rapp AM-AM on a mean-square envelope, supply current Iq + kdc A_out, one parameter set a range |

Each coil is an inductor in series with the resistor that gives Q = 10 at 60 GHz, and stays outside the
drawn core. The testbenches feed VCC through 0.5 nH and 0.1 Ohm, RFIN from an EMF behind 50 Ohm, and load
RFOUT with 50 Ohm. The power testbenches step the available power from -25 dBm and then from -12 dBm in
1 dB steps of 1 ns in one transient to +5 dBm, measured over each step's last 0.6 ns. A run that needs
only its 1 dB point stops at +4 dBm, which passes it at every corner (the full sweep follows where that
falls short). `power_high` adds a 15 ns dwell at 2 dB compression for the VB2 shift at that row's 85 C and
3.15 V. The
`model` testbench sweeps each range on the transistors from -25 dBm and then -16 to +8 dBm in 1.5 dB
steps, the two ranges side by side, fits G, Vsat, p, Iq and kdc, writes them to `fit.params` in its run
folder, and runs the model through the same source and load on into deep saturation. Every simulation
runs at an ngspice reltol of 1e-4, because the default 1e-3 let the sweeps' rectified supply current
drift with the number of time points (design failures, "Newton tolerance drifting the power sweep"). Design failures
met on the way are in `doc/failures.rst`, and the design review's cases with their tests in
`doc/design_review.rst`.
