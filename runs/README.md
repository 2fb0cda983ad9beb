# Recorded runs

| file | made by | what it holds |
|---|---|---|
| `cpu_seconds.csv` | `make cpu` | CPU seconds of each testbench at tt on one core, summed over the runs that `signoff sim` makes there, with the extracted core |
| `release/` | `make release` | the log and verdict of `signoff run --release` on each configuration |
| `fit/values.txt` | `make fit` | the match values fitted from the core's seven-port data in both views at every corner and crossing, with each element's share of the collector power |
| `views/` | `make views` | the collector of both views at every corner, and at slow_hot the core's collector and base admittance in the wired view with each group of wiring rows taken out; `tests/test_views.py` reads its agreement table |
| `compression/` | `make compression` | the gain of each stage, the DC levels and the headroom against drive at slow_hot, see its README |
| `mismatch/` | `make mismatch` | OP1dB and PAE at OP1dB over ten mismatch samples at slow_hot |
| `crossings/` | `make crossings` | sparam, dc and bias_loop at fast_hot with 2.85 V, slow_cold with 3.15 V, and the passives' corners against the transistors' |
| `margins/values.txt` | `make margins` | least mu from 1 to 300 GHz, both ranges, every corner, with the wiring table and the ground return scaled 0 to 4 |
| `thermal/` | `make thermal` | the settled junctions, dissipation and base currents at 2 dB compression at fast_hot, 3.15 V, with each cell heated by its neighbours, see its README |
| `ruggedness/` | `make ruggedness` | the collector-base peak and the junction against load VSWR and overdrive at fast_hot, see its README |
| `loadpull/` | `make loadpull` | the collector load-pull of the wired core over a lumped Q = 10 tuner at tt, slow_hot and fast_hot, see its README |
| `loadpull_extracted/` | `make loadpull-extracted` | the same load-pull on the extracted core at slow_hot, see its README |

Each record target also keeps signoff's log with its exit status (`sim.log`). The release, cpu, fit, views,
crossings, compression, margins, mismatch, thermal and ruggedness records are of the landed design, whose
core returns to ground through the 0.6 pH of `circuit/pa60.sp` in every simulation, made with the
testbenches as they stand (ngspice reltol 1e-4 and 1 ns drive steps). The views hold the core's ports to
its own ground and leave that return out. The load-pull records are of the same core, with lumped tuners in
place of the output network. The thermal, ruggedness and load-pull records run their own decks, which set reltol 1e-4
with Gear integration.
