# Collector load-pull at 60 GHz

`make loadpull` (`loadpull/sweep.py` with the deck `loadpull/point.sp`) loads the collector of `pa_core`
with a lumped two-element tuner in place of `match_out` and drives `match_in` from an EMF behind 50 Ohm.
The collector feed coil of `match_out` (52.6 pH) stays, every coil has the series resistor for Q = 10 at
60 GHz, and VCC is fed through 0.5 nH and 0.1 Ohm. Each load point is one transient whose available power
steps from -20 to +2 dBm in 1.6 ns steps, measured with `measure/power.py`. S22 is an AC estimate with the
tuner as the output match. The grid has 37 points, from 11 to 102 Ohm and -80 to +17 Ohm reactance.

The loads below are the tuner's impedance at the collector without the feed coil. `CORNER.csv` also gives
them with the feed coil in parallel (`z_feed_r_ohm`, `z_feed_x_ohm`).

| corner | best OP1dB load | OP1dB | PAE at OP1dB | gain |
|---|---|---|---|---|
| tt | 29.8 - j32.2 Ohm | 13.99 dBm | 18.2 % | 19.8 dB |
| slow_hot | 29.8 - j32.2 Ohm | 11.91 dBm | 13.1 % | 15.9 dB |
| fast_hot | 31.1 - j21.1 Ohm | 15.56 dBm | 20.8 % | 20.5 dB |

The optimum is broad. At slow_hot every load from about 30 to 42 Ohm with -21 to -42 Ohm reactance gives
an OP1dB within 0.2 dB of the best. In parallel form these loads are 45 to 85 Ohm with 29 to 44 fF, because
the feed coil tunes the collector past resonance. Nearly real loads of 50 to 95 Ohm lose 0.9 to 1.6 dB of
OP1dB at slow_hot. No point keeps the tuner's S22 at or below -8 dB at all three corners, so the output
match needs some loss at the collector.

The recommended load is grid point 20, 39 - j42 Ohm (84 Ohm in parallel with 34 fF), which is 9.4 + j20.6
Ohm with the feed coil. It gives 11.87 dBm and 13.1 % at slow_hot.

The run of the three corners took 730, 730 and 954 CPU seconds (about 20 to 26 s a point) with every
point ok. slow_cold, fast_cold and the low range were not run, and stability was not checked.
