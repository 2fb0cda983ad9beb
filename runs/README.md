# Recorded runs

| file | made by | what it holds |
|---|---|---|
| `cpu_seconds.csv` | `make cpu` | CPU seconds of each testbench at tt on one core, summed over the runs that `signoff sim` makes there (sparam three supply points, power_high two, power_low and dc one each) |
| `loadpull/` | `make loadpull` | the collector load-pull at tt, slow_hot and fast_hot, see its README |

One power sweep on the schematic takes about 48 CPU seconds with its dwell and 26 without, and one
S-parameter run about 1.6 s. The whole of `.ci/run` (the tests, then `signoff run` at five corners with the
supply and temperature points and ten mismatch samples) took 86 to 120 s of wall time and 9.3 CPU minutes
on this 8-core machine, in two runs from a clean clone.
