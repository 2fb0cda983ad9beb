# Recorded runs

| file | made by | what it holds |
|---|---|---|
| `cpu_seconds.csv` | `make cpu` | CPU seconds of each testbench at tt on one core, summed over the runs that `signoff sim` makes there, with the extracted core |
| `loadpull/` | `make loadpull` | the collector load-pull of the first cut at tt, slow_hot and fast_hot, see its README |
| `margins/values.csv` | `make margins` | least mu from 1 to 300 GHz, both ranges, every corner, with the wiring table and the ground return scaled 0 to 4 |
| `crossings/` | `make crossings` | sparam, dc and bias_loop at fast_hot with 2.85 V, slow_cold with 3.15 V, and the passives' corners against the transistors' |
| `thermal/` | `make thermal` | the current share of the CB and CE cells with each cell heated by its neighbours, see its README |
| `mismatch/` | `make mismatch` | OP1dB and PAE at OP1dB over ten mismatch samples at slow_hot |
| `release/` | `make release` | the log and verdict of `signoff run --release` on each configuration |

Each record target also keeps signoff's log with its exit status (`sim.log`). The crossings miss one
row: S22 reads -7.15 dB with the passives at wcs and the transistors at ff, and this case is open in
`signoff/pending`. At twice the wiring estimates mu reads 0.999 near 258 GHz at fast_cold, above the
specification's 120 GHz band. With the model testbench and its fault, the whole of `.ci/run` took 1093 s of
wall time on this 8-core machine from a clean clone (91 CPU minutes). The model testbench takes 167 CPU-s
at tt and up to about 6 minutes at fast_hot, where the low-range sweep runs slowest.
