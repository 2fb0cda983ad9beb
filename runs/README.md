# Recorded runs

| file | made by | what it holds |
|---|---|---|
| `cpu_seconds.csv` | `make cpu` | CPU seconds of each testbench at tt on one core, summed over the runs that `signoff sim` makes there, with the extracted core |
| `release/` | `make release` | the log and verdict of `signoff run --release` on each configuration |
| `fit/values.txt` | `make fit` | the match values fitted from the core's five-port data in both views, with each element's share of the collector power |
| `views/` | `make views` | the core's collector and base admittance at 60 GHz at slow_hot in both views, and in the wired view with each group of wiring rows taken out |
| `compression/` | `make compression` | the gain of each stage, the DC levels and the headroom against drive at slow_hot, see its README |
| `mismatch/` | `make mismatch` | OP1dB and PAE at OP1dB over ten mismatch samples at slow_hot |
| `crossings/` | `make crossings` | sparam, dc and bias_loop at fast_hot with 2.85 V, slow_cold with 3.15 V, and the passives' corners against the transistors' |
| `margins/values.txt` | `make margins` | least mu from 1 to 300 GHz, both ranges, every corner, with the wiring table and the ground return scaled 0 to 4 |
| `thermal/` | `make thermal` | the settled junctions, dissipation and base currents at 2 dB compression at fast_hot, 3.15 V, with each cell heated by its neighbours, see its README |
| `ruggedness/` | `make ruggedness` | the collector-base peak and the junction against load VSWR and overdrive at fast_hot, see its README |
| `loadpull/` | `make loadpull` | the collector load-pull of the wired core over a lumped Q = 10 tuner at tt, slow_hot and fast_hot, see its README |
| `loadpull_extracted/` | `make loadpull-extracted` | the same load-pull on the extracted core at slow_hot, see its README |

Each record target also keeps signoff's log with its exit status (`sim.log`). Every record is of the
landed design. The release, cpu, views, compression, mismatch, crossings and margins records were made with
the testbenches as they stand (ngspice reltol 1e-4 and 1 ns drive steps). The fit record's five-port data
were measured at ngspice's default reltol of 1e-3; they are small-signal data, which that tolerance does not
move (`make views` at 1e-4 reads the extracted collector's capacitance and loss within 0.2 % of them). The thermal, ruggedness and
load-pull records run their own decks, which already set reltol 1e-4 with Gear integration.
