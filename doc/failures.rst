Design failures
===============

Each entry is a failure met while pa60 was brought up on transistors and then drawn, with its cause and
the fix that was kept. Runs are schematic runs with the kit's models unless an entry names the extracted
core.

Collector loading cost the efficiency
-------------------------------------

The first output match held S22 below -13 dB at typical with a 160 Ohm rppd from the collector to the
decoupled supply. The load took a third of the collector power, so OP1dB fell from 13.6 dBm to 11.1 dBm
and PAE at OP1dB to 10 % at typical. The loading was swept with the match refitted at each value, and
540 Ohm was kept. It holds S22 near -9 dB at the worst corner and gives back most of the power.

Common-emitter device saturating at a 0.65 V emitter
----------------------------------------------------

With the divider set for a CB emitter at 0.65 V, the node swung by 160 mV at 1 dB compression, and its
trough fell to 0.5 V while the CE base peaked near 1.0 V. The CE device entered saturation and the gain
fell early and softly. The lower divider resistor was raised so that the CB emitter sits near 0.8 V,
which moved the compression about 1 dB higher. The collector still has room above the CB knee.

Stability factor at 1 GHz resting on the output's loss
------------------------------------------------------

Below 10 GHz the output DC block opens, and S22 approached 1 with no loss behind it. mu then equals
1 / abs(S22) and sat at 1.00004 at 1 GHz, a figure that a corner could push under 1. A 1.5 kOhm rppd from
RFOUT to ground gives the output some loss at low frequency, and mu at 1 GHz is now about 1.06. It costs
under 0.2 dB of gain at 60 GHz.

Base-current helper above the npn's collector-emitter limit
-----------------------------------------------------------

An npn emitter follower as the base-current helper of the CE bias, with its collector at VCC, sat at 2.0 to
2.3 V collector-emitter voltage, beyond the model's 1.6 V limit, and its base current reversed from
avalanche above about 1.7 V. The helper is a thick-oxide NMOS source follower instead. The CB base
follower in the core runs at 1.3 to 1.5 V for the same reason.

Input match off centre at fast_cold
-----------------------------------

The match fitted at typical gave S11 of -7.4 dB at fast_cold, where the CE base capacitance is largest.
The input and output elements were refitted on all five corners at once for the least worst-case
reflection, which is now near -9 dB at every corner.

Idle current spread set by the bias, not by the arrays
------------------------------------------------------

Writing the RF arrays one kit instance a cell did not narrow the ten idle-power samples (83 to 131 mW).
The kit gives every npn13G2 instance a 10 % area spread whatever its size, and the core current followed
the bias alone. The input copy of IREF was a pair of npn instances with ``m = 4`` (one draw each, 9 to
10 % of core current a sigma) and the reference was one cell (8 %). The input copy is now a pair of wide
NMOS devices, and each range has two reference cells at the core's density from an x20 PMOS mirror. The
core-current sigma at tt fell from 15 % to 7 % (100 samples), for 1.1 mA more supply current.

Wiring table with the decoupling tie on the whole emitter stack
---------------------------------------------------------------

The first wiring table joined each decoupling unit's ground tie to the CE emitter contact, so the tie's
current shared the emitter's whole via stack to the ground strap. At twice the estimates, mu fell to
0.989 at fast_cold, and leaving the emitter straps out raised it to 1.04. The drawing lands the tie on the
emitter stack at Metal5, so only the stack above Metal5 is shared. The table now splits the stack there,
and the row reads mu of 1.16 or more at every corner.

Extracted core trades S22 against PAE
-------------------------------------

The first drawing of the core carried far more wiring capacitance than the schematic's estimates
(collector 101 fF against 12 fF, CB emitter 109 fF against 6 fF, CE base 74 fF against 8 fF). With the
first-cut matches the extracted core read S22 of -1.5 dB and S21 of 8.7 dB at slow_hot. At 60 GHz the
collector capacitance must be resonated by the Q = 10 feed coil, and holding S22 across 57 to 66 GHz then
needs enough collector loading that the stage runs into its current limit well before the collector
reaches the knee (1.0 V amplitude at OP1dB at slow_hot, against about 1.5 V of room). Three attempts were
recorded with the power testbench at slow_hot.

* Matches refitted on the extracted core with 270 Ohm of collector loading and a Q = 10 shunt coil at
  RFOUT: S22 -8.38 dB at the worst corner, PAE at OP1dB 8.09 % (OP1dB 10.1 dBm).
* The same with 470 Ohm: S22 -7.36 dB, PAE at OP1dB 8.78 %. A reference current raised by 20 % and 30 %
  on the 270 Ohm match gave 8.60 % and 8.79 %.
* The drawing was reworked for capacitance (narrower necks and risers off the kit pins, a 5 um collector
  strap on TopMetal2 clear of the decoupling plates, a narrower base bus), which brought the collector to
  78 fF, the CB emitter to 89 fF and the CE base to 48 fF. The matches refitted for it hold S22 at
  345 Ohm, and PAE at OP1dB reads 8.65 % at slow_hot and 9.35 % at slow_cold.

PAE at OP1dB stays open. The rest of the collector capacitance sits in the kit cells, the via stacks and
the strap's fringe, and a what-if in a scratch deck that took a further 50 fF off the collector with a
negative ideal capacitor reached about 9.8 % at slow_hot.

End-fed buses left out of every figure
--------------------------------------

The first drawing fed the CE base bus (Metal2, 0.5 um wide, 164 um a row) from its left end and took the
collector from the right end of its 160 um TopMetal2 strap. The wiring table held only the paths that
decide stability (the VB2 loops, the emitter stacks, the follower feed), and capacitance extraction
merges each bus into one node, so every figure treated both buses as ideal. Put back as ladders of their
11.3 um segments (2.26 Ohm and 6.8 pH a base segment, 5.6 pH a collector segment) on the schematic core
with the extracted capacitance, the buses took S21 at
slow_hot to 1.4 to 7.7 dB across the band, S11 to -3.5 dB and S22 to -0.9 dB, while mu stayed above 1.04
and the wiring row passed. The table now holds every path that carries RF current with its resistance and
inductance, the wired view simulates it at every corner in rows of its own, and each bus is fed from the
middle of its row. A planted fault (``fault_end_fed_bus``) feeds the base bus from its end again.

Base feed trunks across the array
---------------------------------

The first redraw kept one base port at the left end and fed each row's bus at its middle column through a
TopMetal2 trunk over the row's ground strap (8 um wide, 87 um long), then down through a via island. Its
resistance to the farthest CE cell was 0.94 Ohm, but each row carried 7.8 + 28.4 + 10.5 pH of join, trunk
and drop in series with about 500 fF of base capacitance. The wired base resonated near 46 GHz and looked
inductive at 60 GHz (about 1.6 + j3.5 Ohm) where the extracted base was capacitive (0.8 - j4.9 Ohm). With
the matches refitted to the extracted view, the wired view read S11 of -1.6 to -2.6 dB and S22 of -2.6 to
-3.4 dB, and no values of the same matches held both views better than -4.2 dB. The 6 um collector exit
(14.5 pH) doubled the collector's apparent capacitance as well. Each row now has a base port of its own at
its middle column, 2.8 pH from the bus, and the input match splits at the pad into one branch a row. The
collector exit is 24 um wide over the unit plates and the ground strap (5.8 pH). With the trunks taken out
of a copy of the table, the fit reached -9 dB in both views before the drawing was changed.

Output match on the redrawn core
--------------------------------

The first refit on the redrawn core kept the landed output network (feed coil, loading, series cap,
shunt coil at the pad) and searched for the least loading that held S11 and S22 at -9 dB in both views.
It chose 233 Ohm of loading and presented 26.5 Ohm to the collector with 54 % of the collector power
reaching the load, and OP1dB on the extracted core fell to 8.0 dBm at slow_cold (PAE at OP1dB 5.1 %, and 5.9 % at tt). With a
floor of 46 Ohm on the presented load, the same network needed a shunt cap at the pad and a 40 pH pad
coil, whose Q = 10 loss left 42 % of the collector power for the load (OP1dB 8.8 dBm and PAE 6.0 % at
slow_hot). No values of that network held -8.5 dB in both views with 60 % of the collector power
delivered. A series coil after the DC block and a floor of half the collector power gave 46 Ohm with
50 % delivered, OP1dB of 9.7 dBm and PAE of 7.5 % at slow_hot, and 11.6 dBm and 10.0 % at tt, with S11
and S22 at -8.7 dB or better in both views. The fit (``make fit``) now holds both the presented load and
the delivered share. PAE at OP1dB stays open, and the output network's order, the loss of its coils and
the load are reworked with it.

Self-heating with the wrong sign in AC analysis
-----------------------------------------------

ngspice 45 gives the HBT's self-heating the wrong sign in ``.ac``. A 10 mV collector step on one reference
cell raised its temperature by 12.3 K/V in a transient but gave -10.6 K/V at 1 Hz in AC, and the raw loop
gain of the bias loop read -88 at 1 kHz. The bias_loop testbench holds the thermal nodes of the reference
cells with 1 F, so the loop gain below the 30 MHz thermal corner is the constant-temperature one. The
crossover lies about 30 times higher, and holding every other HBT as well moved the margins by less than
0.001 degree. The deck fails when a held node shows no self-heating.

Device names lost in the extracted core
---------------------------------------

The extracted netlist renumbers the npn13G2 instances (x37 and on), so the dc testbench's probes of
named thermal nodes failed once the core had its layout. The testbench now saves every node, and its post
takes the hottest thermal node, whatever its name.

Model fitted at half the input amplitude
----------------------------------------

The first fit took the model's input amplitude as half the amplitude of the available power, where a
matched 50 Ohm input sees half the EMF, which is the amplitude itself. The fit then read Vsat at half its
value, and the model compressed 6 dB early: 2.1 dB of gain error at tt and a Psat of 11.6 dBm. The fit
now uses the amplitude of the available power, and a test drives the compiled model at +5 dBm and holds
its gain to the fitted curve within 0.05 dB.

Supply line through the idle point overstating PAE
--------------------------------------------------

The transistors' supply current rises slowly up to 1 dB compression and fast beyond it (38 mA idle,
45 mA at 1 dB compression and 86 mA at +8 dBm available at tt). A least-squares line over the whole sweep,
moved to pass the smallest step, drew 54 mA where the transistors drew 67 mA at their peak PAE, and the
model read 21.3 % peak PAE at tt against the transistors' 19.0 %. Iq is now the smallest step's current
and kdc the slope from 1 dB compression on, and the model reads 20.7 %. The rest of the gap is the linear
form of the supply current.

Feed-coil fault not caught by the model's gain
----------------------------------------------

The collector feed coil's resistor written for Q = 1 (15.2 Ohm) was planned to take about 7 dB of gain,
below the 8 dB of the specification at slow_hot. On the extracted core it takes 6.1 dB, and the model's
gain at slow_hot reads 8.51 dB, so model_gain still passes and the fault is not caught. The design kept
its gain margin, and the fault stood in the pending list as a missed case. The output network refitted
for the redrawn core leans harder on the feed coil's resonance, and the same fault now leaves 6.67 dB of
model gain at slow_hot, below the 8 dB row, so it is caught.

Two fault builds drawing the core at once
-----------------------------------------

Both circuit faults first rebuilt the GDS, and signoff builds faults side by side. The kit's PCell
library writes and removes one fixed file in /tmp (``via_stack_code_pre.py``), so the second KLayout run
failed and the feed-coil fault's build was refused. The feed-coil patch leaves the drawn core alone, and
its build now only compiles the model. The library takes that folder from the temporary directory, so ``make gds``
now gives each run a folder of its own, and the two layout faults build side by side.

Soft compression from the CE base feed and the CB knee
------------------------------------------------------

On the centre-fed core the gain at slow_hot fell 1.2 dB by 10.2 dBm out while the stage went on to
13.7 dBm, and PAE at OP1dB read 7.47 %. ``make compression`` (``runs/compression/``) prints the gain of
each stage, the DC levels and the headroom of both devices against drive. It showed two causes. The
rectified base current of the core dropped 6 mV across the 100 Ohm ballast of the CE bias, so the core
current rose only from 38 to 41 mA up to OP1dB and the CE stage compressed on its own current. At OP1dB the
collector trough reached VB2 (1.57 V), so the CB device was at its knee, and the collector amplitude was
1.24 V of 1.28 V of room. Each lever was run with the compression testbench at slow_hot on the extracted
core.

* Ballast 25 Ohm, with the reference cells' base resistors scaled to keep the base-current
  compensation: PAE at OP1dB 8.03 %, OP1dB 10.0 dBm. The bias loop's phase margin fell to 43.9 degrees in
  the low range at fast_hot, under the 45 degrees of its row.
* Ballast 40 Ohm: 8.05 %, OP1dB 10.13 dBm, phase margin 52.1 degrees at fast_hot. This was kept.
* Ballast 10 Ohm: phase margin 34.6 degrees at slow_hot, not run further.
* Idle current 20 % lower (x16 mirror): 7.46 %, because the CE stage then reaches its current limit first.
* Idle current 20 % higher (x24 mirror): 8.59 %, and 8.54 % with the matches refitted for it. The wired
  view then read 7.57 % at slow_hot, against 8.19 % at the x20 mirror. The cause was not run down. The
  x20 mirror was kept, which also keeps the junction budget.
* VB2 about 60 mV lower (upper divider units 22 % longer), on the schematic core: no gain in OP1dB or
  PAE, and the CE collector trough came closer to the CE base. The divider was left as drawn.

PAE at OP1dB with the efficient output network
----------------------------------------------

The output network was refitted (``make fit``, ``runs/fit/values.txt``) for the most collector power
reaching the load at 60 GHz, with S11 and S22 at -9 dB or better in both views at every corner, S21 of at
least 9 dB and at least 42 Ohm presented to the collector. The fit reaches 51.1 % of the collector power
at the load (feed coil 27.3 %, series coil 12.8 %, pad coil 5.4 %, loading 1.5 %, pad resistor 1.7 %),
against 50.3 % before. A search over other orders with the same core data and constraints found none
better: series caps with a pad coil 45 %, a pad coil after a series cap with a series coil 48 %, two
high-pass sections 44 %, a capacitive tap with a pad coil 45 %, a low-pass pi with a pad coil 51 %, and
the landed order with a series or parallel resonator in its arm 51 %, each collapsing onto the landed
values. The orders that reach 57 to 58 % (one series cap to the pad, or a capacitive tap) hold S22 at only
-3 dB. S22 in both views is what binds. The collector's own output resistance is 210 to 263 Ohm in the
extracted view and 121 to 156 Ohm in the wired view, with 149 to 229 fF beside it, and the band edges
need a second section. The landed order reaches 63 % in the extracted view alone and 54 % in the wired
view alone, and with both views 56 % at an S22 limit of -8 dB and 66 % only at -5 dB.

With the 40 Ohm ballast and this network, PAE at OP1dB reads 8.05 % at slow_hot and 8.50 % at slow_cold
on the extracted core (OP1dB 10.1 dBm), and 8.19 % and 9.97 % in the wired view. A class-A stage at its
knee turns about 0.5 x 1.28 V / 2.85 V of the core's supply power into collector power at OP1dB, half of
that reaches the load, and the core draws 83 % of the supply, so about 9 % is the most that this core and
output network give at slow_hot. PAE at OP1dB stays open in the pending list with its best figure.
Reaching 10 % needs less collector capacitance in the wired view (it sets the feed coil's share and the
band edges) or more voltage room above the CB knee, which are changes to the drawing.


Presented load pulling the two views apart
------------------------------------------

The wired load-pull (``make loadpull``, ``runs/loadpull/``) puts the best PAE at OP1dB at slow_hot near
24 Ohm in parallel at the collector with the feed coil, well under the 42 Ohm of the landed network. The
output network was therefore fitted again with lower floors on the presented load (``fit/matches.py
--efficiency`` on the same core data, S11 and S22 at -9 dB in both views, S21 of at least 9 dB), and each
fit was run with ``power_high`` and ``wired_power`` at slow_hot:

* 25 Ohm presented, 56.0 % of the collector power to the load (a 155 Ohm collector loading takes 16 %):
  wired view 9.78 % and OP1dB 10.8 dBm (10.69 % at slow_cold), extracted view 5.90 % and 8.96 dBm. Every
  S-parameter row held -9 dB in both views and mu rose to 1.078.
* 32 Ohm presented, 53.9 %: wired view 9.51 %, extracted view 7.12 %.
* 42 Ohm presented (the landed network), 51.1 %: wired view 8.19 %, extracted view 8.05 %.

The two views move apart as the load falls: the wired view gains what the extracted view loses, and the
small-signal gain at slow_hot reads 13.8 dB wired against 11.8 dB extracted at 25 Ohm. The wired view puts
the collector strap's and the CB risers' inductance between the devices and the node that the match
loads, which the extracted view merges into one node. The same load-pull on the extracted core
(``make loadpull-extracted``, ``runs/loadpull_extracted/``, slow_hot) puts its best PAE at OP1dB, 12.0 % with
11.73 dBm, at 35.2 Ohm in parallel with the feed coil, and every load within one point of it lies between 32
and 41 Ohm, against 24 to 29 Ohm in the wired view. The two views want loads 1.5 times apart, and neither
optimum holds S22 with the tuner as the match (-5.3 dB extracted, -5.6 dB wired). The lower of the
two views is highest at the landed 42 Ohm, so the landed network was kept. The fit with S22 held only to
the specification's -8 dB reaches 56.3 % at 42 Ohm, under the about 63 % that 10 % at slow_hot would need at the same collector power.

``make views`` (``runs/views/``) then ran down why the views part. It measures the core's five-port data at
slow_hot in both views and in the wired view with each group of wiring rows scaled by a millionth, and
reads the Y-parameters at 60 GHz with the other ports shorted. The extracted collector is 172 fF with
796 Ohm of parallel loss, resonated by 40.9 pH; the wired collector is 228 fF with 332 Ohm, resonated by
30.8 pH. Taking out only the inductance of the collector path (the 30 CB risers of 12 pH each, the 5 um
TopMetal2 strap at 5.9 pH a pitch and its exit) brings the wired collector back to 170.5 fF and 41.3 pH:
about 10 pH between the devices and the node that the match loads make the collector look a third more
capacitive, so a network tuned in one view is off tune in the other, and the landed 40.4 pH feed coil
resonates the extracted collector. That inductance and the risers' resistance (13 Ohm each, most of it in
the via stack of the riser's 1 um neck) make the wired view's extra collector loss: 703 Ohm without the
inductance, 593 Ohm without the resistance. The CE base path's wiring raises the collector current per
base volt from 359 to 634 mS (475 mS without it) and nearly doubles the input conductance of the base rows,
which is why the wired view has more gain and compresses at a lower drive. The CB base and ground paths move
the collector little. Bringing the two views together needs less inductance in the drawn collector path;
that redraw was not made here.


Newton tolerance drifting the power sweep
-----------------------------------------

The power testbenches ran with ngspice's default reltol of 1e-3. A check of one ``power_high`` sweep deck
at tt (extracted core, 1.5 ns steps, run by hand at each setting) found its figures moving away as the
time step was refined: with a largest step of 0.4, 0.2 and 0.1 ps, PAE at OP1dB read 10.85, 11.82 and
13.08 % and OP1dB 12.11, 12.65 and 13.33 dBm, and the supply current at -12 dBm available read 39.46,
39.86 and 39.51 mA against 37.9 mA at idle. The small-signal gain converged (16.25, 16.22 and 16.22 dB);
the rectified supply current and the gain at mid drive did not, which points at the accepted Newton
error building up over the time points rather than at the integration. With reltol 1e-4 the same deck
converges: PAE at OP1dB 10.90, 10.78 and 10.73 % at 0.6, 0.4 and 0.2 ps, OP1dB 12.12, 12.07 and
12.06 dBm, for about 4 % more CPU time. Every simulation of the configuration now runs at reltol 1e-4
(its ``[spice]`` options), as the load-pull and thermal decks already did; at 0.4 ps about 0.05 point of
PAE remains. At slow_hot PAE at OP1dB fell from 8.05 to 7.95 %. Gear integration, which the load-pull
and thermal decks use, read 10.93 % at 0.4 ps and 10.82 % at 0.2 ps with reltol 1e-4, 0.15 and 0.08 point
above the testbenches' trapezoidal rule at the same steps.

The drive steps were then shortened from 1.5 to 1 ns, with each run's sweep stopped past the compression
point that it needs, to bring CI within 30 minutes. The bias feed and the junctions warm on through each
step, so PAE at OP1dB reads a little lower with shorter steps: at tt 10.72 % with 1 ns, 10.78 % with
1.5 ns and 10.90 % with 3 ns steps, and at slow_hot 7.93 % with 1 ns against 7.95 % with 1.5 ns. The
figures of the entries above this one come from runs at the default reltol with 1.5 ns steps.


Collector split into sections for one collector node
----------------------------------------------------

The collector strap was fed from one point at its middle, so about 10 pH of strap, riser and exit lay
between the devices and the node where the output network joined. The strap is now cut into three
sections of five columns (ten CB cells each), each with its own port on the strap at its middle column,
and the exit is gone. Each section's feed coil and dc block join at that port through lines of their own,
which ``match_out.sp`` holds as estimated elements (the wiring table's per-length rule) that both views
simulate alike. A lumped ladder of the strap gave the reason for three sections: centre-fed, a section
of five columns reads 177 fF against 172 fF with no inductance, and a section of eight 184 fF. The risers
were widened to the collector pin with cut arrays at every level, which took each from 13.0 to 4.8 Ohm.

``make views`` (``runs/views/``) now reads the wired collector within 1.4 % of the extracted one at every
corner (188.0 against 190.5 fF at slow_hot, 920 against 1010 Ohm of parallel loss), against 172 and
228 fF before. The wider risers added about 30 fF of wiring capacitance, so the extracted collector rose
from 172 to 188 fF at slow_hot. A copy with the old narrow risers and the sections (core data at every
corner, the same fit) reached 71.2 % of the collector power at the load against 69.7 %, with 11.2 Ohm in
each riser that only the wired view sees, so the wide risers were kept.

The output network is the feed coils and dc blocks with the pad's rppd and 4 fF of capacitive feedback
from the output to each CE base row (``feedback.sp``). Without the feedback no fit held S22 better than
-4.5 to -7 dB; the fit takes both of its parts to their least size. The centre section's dc block is sized
so that its reactance at 60 GHz equals an outer block's and its combiner line's, since a free value let
the fit starve the centre section. ``make fit`` holds S11 and S22 at -8.5 dB in both views at the five
corners and the four crossings. With the power testbenches at slow_hot on candidate copies of the
matches (the extracted core and the wired view):

* 31 Ohm presented, 69.7 % of the collector power to the load: PAE at OP1dB 9.98 % extracted, 10.31 % wired,
  OP1dB 11.27 and 11.31 dBm.
* 38 Ohm presented, 64.7 %: 10.19 % and 10.43 %, OP1dB 11.36 and 11.35 dBm. This network was kept.
* 40 Ohm presented, 62.6 %: 10.17 % and 10.42 %.
* 45 and 50 Ohm presented: the fit reaches 56.2 and 49.1 %, not run further.

PAE at OP1dB now meets its row at slow_hot in both views with about 0.2 point of margin, against the plan's
aim of 10.8 %, and ten mismatch samples at slow_hot read 9.93 to 10.40 % (``make mismatch``), two of them
under 10 %. The sections are not loaded exactly alike under drive: in a dwell at 2 dB compression at
fast_hot, 85 C and 3.15 V the centre section's collector-base peak reads 3.81 V against 3.56 and 3.48 V
on the outer two, so the power testbench takes the collector-base peak on the centre section.

The sweep shows a soft gain: 12.2 dB small-signal, 11.2 dB at 0 dBm available, because the supply current rises from 35.8 mA at idle to 43 mA at OP1dB. The follower and the divider take about 4 mA
of the supply at slow_hot, which a smaller pull-down would give back (next entry).

Follower current held by a pull-down sized for the old bias
-----------------------------------------------------------

The VB2 pull-down was a 400 Ohm rppd, 4.9 mA at fast_hot and 3.15 V, sized before the CB base current
was read over the ruggedness points. ``make ruggedness`` reads at most 737 uA out of the CB bases within
VSWR 3 and 3 dB over 2 dB compression, so about 2.2 mA holds three times it, and the follower's extra
2 mA was supply that gave no power. Cutting the follower current alone lowers its base-emitter voltage
by Vt ln(4.0 / 2.3), about 14 mV at 27 C, and raises VB2 by as much. A schematic study with a 3 + 4 unit divider
and 1 mA held VB2 within 12 mV but took the VB2 shift to 29.6 mV.

The divider's two diode cells are now two chains of two, so each diode runs at half the density and the
tap falls by 0.8 Vt ln 2, which is the follower's own drop at a current ratio of 2^0.8 = 1.74. The
pull-down is a 670 Ohm rppd (2.7 by 6.64 um, 1.1 mA/um at fast_hot and 3.15 V against the kit's rating
of 1.2 mA/um). On the schematic VB2 stays within 2 mV of its old value at every corner and at 85 C with
3.15 V, the follower runs at 2.1 to 2.7 mA, and the pull-down carries 2.1 to 2.9 mA. The VB2 shift at
fast_hot, 85 C and 3.15 V reads 11.8 mV against 10.3 mV before, and PAE at OP1dB at slow_hot 10.65 %
against 10.19 % (``signoff sim`` of ``power_high`` on the drawn core). With the matches refitted on this core
(next entry), ``make release`` reads the VB2 shift at 12.2 mV, PAE at OP1dB at 10.53 % extracted and 10.77 %
wired at slow_hot, and the overhead at OP1dB at fast_hot and 3.15 V falls from 11.5 to 8.9 % of the supply
(``make thermal``).

Two faults of the first redraw were caught by the checks. The longer pull-down's top pad overlapped a CB
riser on Metal2 and joined VB2 to coll1, which DRC passed as one shape and LVS reported as the ports
shorted; the pull-down was made narrower and shorter and moved clear of the riser. The extraction then named
the two chains' middle nets after a device terminal, so the thermal testbench could not pair the diode cells
with the schematic's by their nets; the nets are now labelled in the drawing.

Fitted S22 differing from the testbenches
-----------------------------------------

The fit held S11 and S22 at -8.5 dB in both views, while the testbenches read the wired S22 at -8.39 dB at
fast_hot and the wired S11 at -8.60 dB at fast_cold. The fit's own core data, closed with the matches and
the feedback as simulated in ngspice with the kit's models, reproduced the testbenches within 0.006 dB, so
the gap lay in the fit's passive models. Swapping one group at a time located it in the feedback rppd: the
fit took each branch as one series element, while the kit's rppd has about 0.38 fF from each end to the
substrate, a tenth of the 4 fF block beside it, and the fit's resistance applied the body's temperature
coefficient to the end resistance and used the drawn width (1.4 % off at these sizes). With the end
capacitance and the kit's terms in the fit, its figures agree with the testbenches within 0.015 dB at
every corner, and the refitted matches hold S11 and S22 at -8.53 dB or better in both views.

Core ground return tied to node 0 by its port name
--------------------------------------------------

The core's ground port was named ``gnd``, and ngspice takes a node of that name as node 0 inside a
subcircuit as well. Every ground of the drawn core (the 30 CE emitters, the 30 decoupling units, the
extracted capacitance of the base buses and the collector strap to the ground straps, and the substrate)
therefore met the macro ground directly, and the 0.6 pH return of ``pa60.sp`` carried no current in any
testbench, record or fit. The port and its label are now ``core_gnd``, a test holds every block's ``gnd``
port to the top's own ground, and the ``ground_return`` row holds the return's idle current to at least
90 % of the core's supply current (the planted fault renames the port back).

With the return in place and nothing else changed, the ``sparam`` testbench read S22 of -6.87 dB at tt and
-6.15 dB at fast_hot, and mu fell to 0.85 at fast_cold near 120 GHz, where S22 reaches 1.004 in magnitude
near 110 GHz. The supply decoupling at the feed coils' cold end and the base feed's decoupling returned to
the macro ground, so the collector's and the base coils' RF current crossed the return, which the CE
emitters share. Four attempts were recorded on trial copies of the ``sparam`` deck at 0.1 GHz steps:

* every ground of the matches, the feedback and the CE bias on the core's side: S22 -9.00 dB at worst, but
  mu 0.948 at fast_cold, 120 GHz;
* only the two decouplings on the core's side: S22 -8.55 dB, mu 0.961;
* the return cut to 0.3 and 0.15 pH, with every core-side element of the matches on the core's side: mu
  0.985 and 1.014, for a return that the drawing does not give;
* damping at a port: 1 Ohm in series with RFOUT gave mu 0.966, 500 Ohm across RFIN 0.954 and a series R-L-C
  tuned to 120 GHz at RFOUT 0.944, while the same branch at RFIN gave 1.026 to 1.037.

What remains once the decouplings return beside the emitters is the ports' own current, which must cross
the return and couples the output to the input where both ports are nearly lossless (at fast_cold S11 of about -1.2 dB
and S22 of about -0.35 dB from 110 to 120 GHz). The kept design returns the supply decoupling and the base feed's decoupling
on the core's ground straps and adds a branch at the RFIN pad, a 100 pH coil with its Q = 10 resistor, a
20 Ohm rppd and an 18 fF cap_cmim, series resonant at 120 GHz. ``make fit`` then refitted the matches.

With the matches refitted, ``make release`` reads mu of 1.0268 or more up to 120 GHz (least in the low
range at fast_hot and 2.85 V) and 1.0144 in the wired view at twice the estimates, S22 of -9.22 dB extracted
and -8.53 dB wired, S11 of -10.55 and -8.52 dB, and PAE at OP1dB of 10.81 and 10.84 % at slow_hot. The
branch costs about 1 dB of S21 at slow_hot (10.0 dB extracted, 9.0 dB wired). A branch tuned to 200 GHz
(30 pH) was also tried to reach past 120 GHz: with ideal parts on trial decks it held mu at 1.005 to 300 GHz
on the extracted core, but in kit parts the wired view read 0.994 up to 120 GHz at fast_cold, so the 120 GHz
branch was kept and mu above 120 GHz stays open.
