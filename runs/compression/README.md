# Compression along the signal path at slow_hot

`make compression` runs `bench/power.py high --stages` through `records/compression.toml` at slow_hot
(ss, passives and HBT wcs, 2.85 V, 85 C) on the extracted core. It is the power testbench's sweep with the
CE base row, the bias feed, the CE collector (`mid`), VB2 and the collector saved as well. `slow_hot.txt`
is the testbench's own log. For each drive step it gives the change of four voltage ratios from the
smallest step (EMF to CE base, CE base to `mid`, `mid` to collector, collector to load), whose sum is the
gain compression, the mean of each node, the collector amplitude and trough, the least collector-base
voltage of the CB devices and the largest base-collector voltage of the CE devices.

OP1dB is 11.59 dBm (PAE 10.81 %) on the design as it stands, with 1 ns drive steps at an ngspice reltol of
1e-4. The gain lost in each stage at OP1dB, and the levels at the step nearest to it (+1 dBm available,
11.32 dBm out):

| figure | value |
|---|---|
| gain lost from EMF to CE base | -0.17 dB (the input gains) |
| gain lost from CE base to CB emitter | 0.64 dB |
| gain lost from CB emitter to collector | 0.45 dB |
| gain lost in the output match | 0.00 dB |
| collector amplitude and trough | 1.17 V, 1.64 V |
| VB2 | 1.571 V (1.570 V idle) |
| least CB collector-base voltage | 0.11 V |
| CE base and bias feed level | 0.845 V (0.848 V idle) |
| supply current | 41.7 mA (34.3 mA idle) |

Two limits are reached together at OP1dB, and the testbench names the CE stage, whose 0.64 dB leads the CB
stage's 0.45 dB. The collector trough comes within 0.1 V of VB2 there, so the CB device is at its knee and the collector
swing grows more slowly than the drive. At the same drive the collector's fundamental current is close
to the core's DC current, and the CB emitter (`mid`) swings further as the current approaches cut-off on
the other half period, which the ratio from the CE base to the CB emitter shows as compression. The CE
base level moves by only 3 mV, so the bias feed no longer adds to the compression. With the earlier
100 Ohm ballast it fell by 6 mV and the supply current rose only from 38 to 41 mA up to OP1dB (see the
design failures, "Soft compression from the CE base feed and the CB knee").

The voltage room above the knee is VCC less VB2, 1.28 V at 2.85 V, and the current is held by the
junction budget. Neither VB2 nor the collector capacitance can move without a change to the drawing.
