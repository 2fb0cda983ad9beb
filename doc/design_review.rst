Design review
=============

The plan of pa60 was reviewed before any design work by reviewers who had only the requirements and the plan.
They worked concrete cases by hand and reported the faults they could show. The plan was changed for each
finding, and no requirement was eased. A second reading of the plan later added cases S1 to S3. The first cut
was then measured outside the project's own benches (W1 to W5), and the changed plan was read again (V1 to V5). The drawn
core was measured the same way and its change read again (X1 to X6), and the centre-fed core was read once
more with its own logs (Y1 to Y4). Trial decks on that core and one more reading of the plan gave Z1 to Z10,
for which the collector was split into three sections. The table keeps each case, the fix and the test or
run that covers it. "State" says what the project shows today.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 20 14

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - R1
     - A power sweep as separate runs of about 20 ns a drive step, at five corners with the supply and
       temperature points and the model bench, needs about 150 minutes of CI on 8 cores.
     - blocks CI
     - One stepped-amplitude transient a sweep (1 ns steps, cut short past the compression point that the
       run needs), a 15 ns dwell only where the VB2 shift is measured, the model testbench's two ranges
       side by side, a damping rppd in the VCC decoupling. The RF arrays were one kit instance with ``m``
       until W2 and V3 replaced them with one instance a cell.
     - ``runs/cpu_seconds.csv`` (CPU seconds a bench at tt) and the CI wall time; ``tests/test_multiplier.py``
       (m = 30 draws thirty times one cell's current)
     - covered
   * - R2
     - With VB2 at 0.91 VCC the CB emitter sits near 0.9 V at slow_hot and the collector cannot fall below
       about 1.3 V, so the swing is 1.45 V.
     - blocks pae_op1db
     - Two diode cells in the divider's lower leg, so the CB emitter is one rppd drop above ground. It was
       later set to 0.8 V (see the design failures).
     - dc bench prints ``vb2_v`` and ``vcbe_v`` at every corner; ``make loadpull`` at tt, slow_hot and
       fast_hot; ``op1db`` at every corner
     - covered
   * - R3
     - S22 of -8 dB needs the collector node to absorb 30 % of the incident power, so the output match
       loses at least 1.55 dB and PAE at OP1dB lands at 10 %.
     - blocks pae_op1db or s22
     - Resistive loading at the collector sized for S22, overhead current below 6 mA, PAE judged at
       every corner.
     - ``pae_op1db`` and ``s22`` rows at every corner
     - covered
   * - R4
     - Available power written as A^2 / (2 R) for an EMF behind 50 Ohm reads 6 dB high.
     - blocks through the bench
     - Pavs = A^2 / (8 R0).
     - ``tests/test_power.py``: a 50 Ohm through reads 0.0 dB and a 6 dB pad -6.0 dB
     - covered
   * - R5
     - One cell at 100 uA mirrored into 30 core cells gives 3 mA. A PMOS range switch with its source at
       VCC stays on at a 1.08 V gate.
     - blocks as written
     - An x20 pre-mirror to two 1 mA reference cells at the core's density, 2:30 to the core, and a
       source-grounded thick-oxide NMOS range switch.
     - dc bench prints ``icore_high_ma`` and ``icore_low_ma`` at every corner with RANGE at the corner's
       logic level
     - covered
   * - R6
     - A 4-cell follower, high injection and the divider's resistance over beta add 15 to 25 mV to the
       VB2 shift, and a forward base current from the knee moves VB2 the other way.
     - blocks cb_base_shift
     - A follower of 16 cells, a divider Thevenin resistance under 0.8 kOhm, and the shift judged as a
       magnitude.
     - ``cb_base_shift`` at every corner at 85 C and 3.15 V; ``tests/test_power.py`` checks a shift of
       either sign
     - covered
   * - R7
     - 10 to 20 pH in the VB2 decoupling loop turns the cascode's output conductance negative between 100
       and 150 GHz, which a capacitance-only extraction and a 120 GHz sweep cannot see.
     - blocks in silicon
     - Decoupling units beside each group of CB cells with local ground ties, loop inductance estimated
       from the drawn lengths.
     - ``make margins`` (mu from 1 to 300 GHz in the wired view with the wiring table scaled 0 to 4,
       ``runs/margins/``)
     - recorded: with the ground return simulated, mu holds 1.007 or more to 300 GHz without the
       inductances, but reads 0.945 at 193 GHz at the estimates and 0.922 at 97 GHz at four times them
       (fast_cold), open above 120 GHz in the pending list. The locked band to 120 GHz holds 1.0144 or more
       at twice the estimates (``wired_mu``)
   * - R8
     - A tenth of the output DC block costs only 0.2 to 0.35 dB, so a fault planted there is never caught.
     - blocks CI
     - The circuit faults are the VB2 decoupling left out (caught by ``mu_high``) and the collector feed
       coil's resistor written for Q = 1 (caught by the model's 60 GHz gain).
     - the faults check of ``signoff run``
     - both caught: the VB2 decoupling fault by ``mu_high`` on the extracted core (0.33 at fast_cold), and
       the feed-coil fault by ``model_gain`` (6.67 dB at slow_hot with the refitted output network)
   * - R9
     - Q = 10 coils lose 1.0 to 1.4 dB at the collector and 2.2 to 3.2 dB at the input, so S21 at
       slow_hot falls to about 8 dB.
     - blocks s21
     - Input loss budgeted at 2.5 to 3 dB, core gain of 14 dB needed with ideal matching.
     - ``s21`` at slow_hot; ``make loadpull`` with the Q = 10 tuner
     - covered
   * - R10
     - 12 mA in the low range gives an OP1dB near 4 dBm against 3 dBm.
     - loses margin
     - The low range runs at half the high-range current, 15 mA.
     - ``gain_low`` and ``op1db_low`` at every corner
     - covered
   * - S1
     - A range switch wired always on would leave the low range at the high range's current, and every
       low-range row would still pass with more margin.
     - loses the range function
     - A row of the project's own holds the low-range idle DC power to at most 0.65 of the high range's.
     - ``low_range_saving`` (``dc.pdc_ratio``) at every corner
     - covered
   * - S2
     - The gating benches hold no wiring inductance, so a drawn core that oscillates through a few pH in
       its decoupling loops or emitter ground would pass every row.
     - blocks in silicon
     - The core's ground return is an inductor in ``pa60.sp`` scaled by ``wire_scale``, and the layout
       script writes every path to VB2 and to the CE emitters into ``layout/wiring.csv``.
     - project row ``wired_mu`` (mu in the wired view with the table and the ground return at twice their
       estimates); ``make margins``
     - covered to 120 GHz: the return carries the core's current in every simulation (``ground_return``),
       and ``wired_mu`` reads 1.0144; above 120 GHz see R7
   * - S3
     - A separate layout check could pass while the locked rows still simulate the schematic core.
     - blocks the extraction rows
     - ``pa_core`` has its ``layout`` key and ``parasitics = "c"`` in ``signoff/pa60.toml``.
     - every locked row in ``signoff run``, which names the extracted core
     - covered
   * - W1
     - 5 pH between the lumped VB2 decoupling and the CB bases gives mu 0.80 near 93 GHz at tt, and 5 pH
       in the CE emitter ground costs 5 dB of S21.
     - blocks in silicon
     - One 100 fF cap_cmim unit over each CB cell with its own tie, the ground return in ``pa60.sp``, and
       the wiring table.
     - ``mu_high`` and ``mu_low`` on the extracted core at every corner and supply point; ``wired_mu``;
       ``make margins``
     - covered to 120 GHz with the return in the simulation: ``mu_low`` 1.0268, ``wired_mu`` 1.0144;
       above 120 GHz see R7
   * - W2
     - One kit instance with ``m = 30`` gives each array one mismatch draw.
     - loses the mismatch result
     - One instance a cell in every RF array and in the follower, and separate instances in the bias.
     - ``dc_power`` with ten samples; ``core_current_high``, ``core_current_low`` and
       ``low_range_saving`` with ten samples; ``make mismatch``
     - covered
   * - W3
     - The CE bias reference loop is a feedback amplifier whose stability is not shown.
     - blocks as unshown
     - The loop is brought out as two ports of ``ce_bias`` and joined in ``pa60.sp``.
     - ``bias_loop`` at every corner (least margin 68.9 degrees)
     - covered
   * - W4
     - Nothing ties the gating benches to the extracted core once the layout lands.
     - blocks the extraction rows
     - The drawn core is a leaf with its ``layout`` key and ``parasitics = "c"``.
     - every locked row; the README marks each figure as extracted
     - covered
   * - W5
     - Neighbour heating can raise the electrothermal loop gain of the CB cells above 1.
     - blocks in silicon
     - An 11.3 um pitch from a stated coupling estimate (1.84 kK/W on the centre CB cell), and a run with
       each cell's ``dtemp`` from its neighbours.
     - ``make thermal`` (``runs/thermal/``)
     - covered: cell currents within 2 % of the mean at idle and at 2 dB compression
   * - V1
     - A listed parent hides its children, so every row would run schematic leaves.
     - blocks the extraction rows
     - The drawn core is one leaf, and only leaves are listed.
     - signoff's note on what was simulated
     - covered
   * - V2
     - A probe written into ``ce_bias`` vanishes, and a 0 V source inside the IP is an ideal element.
     - blocks bias_loop
     - Two loop ports joined in ``pa60.sp``, probed in the bias_loop deck's own top.
     - ``bias_loop``; ``tests/test_loop_ports.py``
     - covered
   * - V3
     - One instance a cell makes the power sweeps four times slower, and mismatch samples of them would
       take CI past two hours.
     - blocks CI
     - ``make cpu`` on the new netlist, mismatch samples in CI on the DC figures only, and the power rows'
       mismatch as a make target.
     - ``runs/cpu_seconds.csv``, the CI wall time and ``make mismatch``
     - covered
   * - V4
     - A decoupling tie crossing a leaf boundary is in no LVS and no inductor.
     - blocks in silicon
     - The decoupling is drawn inside the core, one unit at each CB cell with its own tie.
     - LVS of ``signoff/pa_core.toml``; ``fault_ground_tie``
     - covered
   * - V5
     - Three separate drawings would leave the assembled core unchecked.
     - eases a requirement
     - One drawing of the whole core, checked and extracted as a whole.
     - ``signoff/pa_core.toml`` (DRC, LVS, extraction) and every locked row
     - covered
   * - X1
     - The CE base bus (Metal2, 0.5 um, 164 um a row) was fed from its left end and the collector strap
       tapped at its right end. Extraction merges each into one node, and as ladders of their segments they
       take S21 at slow_hot to 1.4 to 7.7 dB, S11 to -3.5 dB and S22 to -0.9 dB, while mu stays above 1.04.
     - blocks in silicon
     - Every RF path in the wiring table with its resistance and inductance, the wired view with rows of its
       own, and each row's base bus fed at its middle column from a port of its own (0.58 Ohm to the
       farthest CE branch). The collector leaves the middle of its strap (0.19 Ohm to the farthest riser).
     - ``wired_s21``, ``wired_s11``, ``wired_s22``, ``wired_mu``, ``wired_op1db`` and ``wired_pae`` at every
       corner; ``fault_end_fed_bus`` (caught by ``wired_s11``); ``tests/test_wiring_table.py``
     - covered
   * - X2
     - With the collector loading removed, S22 at 60 GHz is set by the ratio of the collector's own output
       resistance to the load that the network presents, and no order of match changes that centre figure.
     - blocks s22
     - The load raised toward half the output resistance, the network's order for the band edges, and a
       loading resistor only at the size that the ratio needs. The refit on the redrawn core holds S22 in
       both views with 233 Ohm of loading.
     - ``s22`` and ``wired_s22`` at every corner; ``make crossings``
     - covered: the sectioned core needs no loading; 4 fF of capacitive feedback to the CE bases holds S22
       at -8.5 dB in both views, and ``make fit`` records each element's share of the collector power
   * - X3
     - Overhead within 8 % of the supply leaves a follower pull-down of 1.5 to 2.4 mA against 1.3 to 1.7 mA
       of reverse base current, and the VB2 budget then exceeds 30 mV.
     - blocks cb_base_shift
     - The pull-down stays at least three times the worst reverse base current, measured by a bench and
       scaled with the CB cells.
     - ``cb_base_shift`` at every corner; ``make thermal`` prints the CB cells' reverse base current at
       2 dB compression at fast_hot and 3.15 V
     - covered: the pull-down is a 670 Ohm rppd, 2.9 mA at fast_hot and 3.15 V at idle and 3.05 mA at 2 dB
       compression there, against at most 619 uA out of the CB bases within VSWR 3 and 3 dB more drive
       (``make ruggedness``); the overhead is 9.0 % of the supply at OP1dB (``make thermal``)
   * - X4
     - The first thermal run put 26 of 30 CB cells above 125 C at 2 dB compression at fast_hot, and a 15 ns dwell
       reaches only three quarters of one cell's 11 ns rise.
     - blocks in silicon
     - The cell count set from at most about 3 mW a CB cell and 6 K from neighbours. The layout script takes
       the count as one constant (``CASCODES``).
     - ``make thermal``
     - covered: with the thermal nodes settled on the extracted core, the hottest CB junction is 111.6 C at
       2 dB compression (1.92 mW, 4.6 K from its neighbours) and 117.2 C at idle, so the 30 cells stay.
       A core current 20 % higher was tried for PAE and not kept
   * - X5
     - A distance rule, more cells and less collector capacitance cannot all hold.
     - blocks as planned
     - Per-path resistance and inductance judged by the wired rows, with no distance rule.
     - the wired rows; ``doc/failures.rst``
     - covered
   * - X6
     - Spreading each net's extracted capacitance over its own segments counts every coupling capacitor
       twice and grounds it, and deletes the collector-to-base feedback that sets mu and S12.
     - blocks the wired rows
     - Every extracted capacitor is placed once between its own two nets, each end split over that net's
       segment nodes by drawn area, and a net without segments keeps its node.
     - the wired testbench checks the total of every net pair against the extraction on each run;
       ``tests/test_wired.py``
     - covered
   * - Y1
     - The refitted output network's three Q = 10 coils take about 47 % of the collector's power, and the
       fit searched only S11 and S22 with a floor on the delivered share.
     - blocks pae_op1db
     - The fit maximises the collector power reaching the load with S11 and S22 at -9 dB in both views,
       S21 of at least 9 dB and at least 42 Ohm at the collector, and prints each element's share. Other
       orders of the network were searched with the same data and constraints, and lower presented
       loads were fitted after the wired load-pull.
     - ``make fit`` (``runs/fit/values.txt``); ``make loadpull`` and ``make loadpull-extracted``; ``make views``
       (``runs/views/``); ``pae_op1db`` and ``wired_pae``; ``tests/test_fit.py``, ``tests/test_views.py``
     - covered by Z1: with the collector in three sections 64.8 % reaches the load and PAE at OP1dB reads
       10.81 % extracted and 10.84 % wired at slow_hot with the ground return simulated (design failures,
       "Collector split into sections for one collector node")
   * - Y2
     - The gain falls softly from about 3 dBm out, 4 dB under saturation.
     - blocks pae_op1db
     - A testbench prints the gain of each stage, the DC levels and the headroom against drive. It named
       the 100 Ohm ballast's drop and the CB knee, and the ballast became 40 Ohm.
     - ``make compression`` (``runs/compression/``)
     - covered: the base level now holds within 3 mV, and the CB knee sets OP1dB
   * - Y3
     - ``runs/cpu_seconds.csv`` missed the wired testbenches, and the CI wall time in the pending list did
       not come from the run that it named.
     - pending not true
     - ``make cpu`` rerun with every testbench, and the wall time taken from the clean-clone run.
     - ``runs/cpu_seconds.csv``; the README's CI wall time, from the clean-clone run
     - covered: the clean-clone run took 1493 s, within the 30-minute aim, so the pending row went
   * - Y4
     - S11 and S22 in the wired view and S22 at the crossing of wcs passives with ff transistors had less
       than 1 dB of margin.
     - margin
     - The fit holds S11 and S22 at -9 dB in both views, and the crossings were recorded again.
     - ``wired_s11``, ``wired_s22``; ``make crossings``
     - covered: the fit now holds -8.5 dB in both views at the corners and the crossings, and ``make
       crossings`` reads S22 -8.82 dB at its worst
   * - Z1
     - About 10 pH of collector path inside the drawn core made the wired collector 225 to 241 fF against
       169 to 178 fF extracted, so no simple network held S22 in both views and the landed one brought 51 %
       of the collector power to the load.
     - blocks pae_op1db
     - The strap is cut into three sections with a port at each middle column, the exit is gone, and the
       feed coil and dc block of each section join there through lines that ``match_out.sp`` holds as
       estimates.
     - ``make views`` (``runs/views/``) and ``tests/test_views.py``, which reads its table; ``pae_op1db`` and
       ``wired_pae``
     - covered: the views agree within 1.4 % at every corner
   * - Z2
     - The efficient network left S22 under 0.1 dB from its limit, and shunt feedback was tried at one
       corner only.
     - margin on s22
     - Feedback from the output to each CE base row (``feedback.sp``), a 4 fF cap_cmim and a 293 Ohm rppd a
       branch, fitted with the matches. A branch is about 790 Ohm at 60 GHz, so it carries 1.1 mA rms at
       OP1dB and 2.4 mA rms at 18.5 dBm out, the rating of the 2 um rppd (1.2 mA/um, SG13G2 Process
       Specification, section 2.8); the amplifier saturates near 18 dBm.
     - ``s22``, ``wired_s22``, ``mu_high``, ``mu_low``, ``wired_mu`` at every corner and supply;
       ``powerup_*``; ``make margins``; ``tests/test_netlists.py`` (no dc path through the feedback)
     - covered to 120 GHz: every stability row holds with the return in the simulation; above it see R7
   * - Z3
     - The overhead at OP1dB was 12.6 % of the supply against 12 %, and the ruggedness points were never read
       for the CB base current.
     - budget
     - The ruggedness record prints the summed CB base current at every point.
     - ``make thermal`` and ``make ruggedness``
     - covered: 9.0 % at fast_hot and 3.15 V with the resized pull-down
   * - Z4
     - The crossing of wcs passives with ff devices read S22 -7.16 dB.
     - margin
     - The fit holds the four crossings as well as the five corners.
     - ``make fit`` (``runs/fit/values.txt``)
     - covered: ``make crossings`` reads S22 -8.82 dB and S11 -11.1 dB or better at the four crossings
   * - Z5
     - PAE at OP1dB had no bound, so it could not be judged out of reach.
     - blocks a release
     - The row is met on the sectioned core, so no bound is needed.
     - ``pae_op1db``, ``wired_pae``
     - covered at slow_hot by the testbenches' runs (design failures, "Collector split into sections for
       one collector node")
   * - Z6
     - Moving only the exit into the match would leave the feed coil seeing the strap through 5.8 pH.
     - blocks pae_op1db
     - The join sits on the strap itself, and the views are compared there.
     - ``make views``
     - covered
   * - Z7
     - A 10 % capacitance gap is more than the band edges allow when both views must hold -9 dB.
     - blocks wired_s22
     - The gap is held within 5 % and the fit holds -8.5 dB in both views at every corner.
     - ``make views``; ``make fit``; ``s22``, ``wired_s22``
     - covered
   * - Z8
     - Feedback outside the fit's core data would leave the fit blind to the load it puts on the CE bases.
     - blocks s11 if unfitted
     - The feedback branches are part of the fit's network, and every fit prints S11 in both views.
     - ``make fit``; ``s11``, ``wired_s11``
     - covered
   * - Z9
     - The largest summed CB base current is at idle (261 uA out), so a pull-down sized from compression
       alone would cut the follower off.
     - blocks cb_base_shift
     - The sizing reads idle, small signal and the ruggedness points, at least three times the largest, and
       the divider is retuned so VB2 holds.
     - ``make thermal``; ``make ruggedness``; ``cb_base_shift``
     - covered: 670 Ohm, about five times the 619 uA of the ruggedness record at fast_hot and 3.15 V; the
       divider's diodes are two chains, so VB2 moves by under 2 mV at every corner on the schematic; the VB2
       shift row holds (design failures, "Follower current held by a pull-down sized for the old bias")
   * - Z10
     - With the collector path's inductance cut, S22 at fast_cold and the wired mu had the least margin.
     - blocks s22 at fast_cold
     - The fit holds every corner and crossing at once.
     - ``make fit``; ``s22``, ``wired_s22``, ``mu_high``, ``wired_mu``
     - covered
   * - Z11
     - The core's port gnd bound to node 0, so the return carried nothing; with it mu read 0.85, S22
       -6.15 dB.
     - blocks mu, s22
     - Decoupling on the core's straps; 120 GHz damping at RFIN.
     - ``ground_return``, its fault; ``mu_*``, ``s22``
     - covered
