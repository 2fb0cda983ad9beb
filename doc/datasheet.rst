pa60 datasheet
==============

60 GHz power amplifier hard macro, IHP SG13G2

Description
-----------

pa60 drives a 50 Ohm load from 57 to 66 GHz for a short-range backhaul radio. It is a single-stage
npn13G2 cascode of 30 common-emitter (CE) and 30 common-base (CB) cells with lumped L-C matches at both
ports, a current-mirror bias for the CE base and an emitter-follower driver for the CB base. The RANGE
pin selects the high range for full link distance or a low range that cuts the core current by half.

The CB base node (VB2) is held by a 16-cell emitter follower fed from an rppd divider, with one 100 fF
cap_cmim unit at each CB cell. The node is stiff enough to absorb the reverse base current of weak
avalanche, so the CB device can swing past BVceo while VB2 moves by a few millivolts (see the VB2 shift
curve).

::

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

The core's two rows of cascode cells each have a base port of their own at the row's middle, and the
input match splits at the pad into one branch a row, so that no base feed crosses the array. The
collector strap is cut into three sections of ten CB cells, and each section's feed coil and dc block
join at its own port on the strap, so that the output network sees the same collector in the extracted
core and in the wired view.

The core returns to GND through its ground straps, 0.6 pH and 2 mOhm in every simulation. The supply
decoupling and the base feed's decoupling tie to those straps, so the collector's and the base coils' RF
current closes beside the emitters. A damping branch at the RFIN pad, series resonant at 120 GHz, holds mu
above 1 up to 120 GHz, where the ports' own current through the return would otherwise couple the output
to the input.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 10 10 60

   * - Port
     - Type
     - Function
   * - RFIN
     - input
     - 50 Ohm RF input, DC-blocked inside the macro
   * - RFOUT
     - output
     - 50 Ohm RF output, DC-blocked inside the macro
   * - VCC
     - supply
     - 2.85 to 3.15 V
   * - GND
     - ground
     - common RF and DC ground
   * - IREF
     - input
     - 100 uA reference current, sunk into the macro from a source at VCC
   * - RANGE
     - input
     - high range above 1.08 V (up to 3.3 V), low range below 0.3 V; a 40 kOhm pull-down holds an open
       pin in the low range

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - supply VCC
     - 2.85
     - 3.0
     - 3.15
     - V
   * - ambient temperature
     - -20
     - 27
     - 85
     - C
   * - frequency
     - 57
     - 60
     - 66
     - GHz
   * - source and load impedance
     -
     - 50
     -
     - Ohm
   * - reference current IREF
     -
     - 100
     -
     - uA

The five corners of the electrical table combine these conditions with the kit's process corners:
tt (3.0 V, 27 C), slow_hot (ss, passives and HBT wcs, 2.85 V, 85 C), slow_cold (the same at -20 C),
fast_hot (ff, passives and HBT bcs, 3.15 V, 85 C) and fast_cold (the same at -20 C). The supply feed of
every testbench is 0.5 nH with 0.1 Ohm.

Limits the design relies on
---------------------------

pa60 keeps its devices inside the ranges of the kit's npn13G2 model. The model states a collector-base
limit of 5.1 V, a CE collector-emitter limit of 1.6 V and a temperature range of -40 to 125 C.

.. list-table::
   :header-rows: 1
   :widths: 40 16 44

   * - Quantity
     - Value
     - Run (extracted core unless named)
   * - CB collector-base peak at 2 dB compression
     - 3.78 V
     - ``power_high`` testbench (``vcb_peak_v``), fast_hot at 3.15 V
   * - CB collector-base peak at +8 dBm available
     - 4.12 V
     - ``model`` testbench transistor sweep (``vcb_peak_deep_v``), worst corner
   * - CE collector-emitter voltage at idle
     - 0.79 V
     - ``dc`` testbench at tt
   * - hottest junction at idle, tt
     - 52 C
     - ``dc`` testbench at tt
   * - hottest CB junction at 2 dB compression, fast_hot, 3.15 V
     - 116.5 C
     - ``make thermal`` (``runs/thermal/``), thermal nodes settled, each cell heated by its neighbours
   * - hottest CB junction at idle, fast_hot, 3.15 V
     - 117.3 C
     - ``make thermal``, the same run

At 2 dB compression the hottest CB cell dissipates 2.34 mW, a little less than at idle (2.47 mW). Into a mismatched
load at fast_hot and 3.15 V (``make ruggedness``, ``runs/ruggedness/``, four phases a VSWR), the junction
stays within 125 C for every load up to VSWR 1.5 at the drive of 2 dB compression (up to VSWR 4 at 0, 90
and 270 degrees, 1.5 at 180 degrees). At 3 dB more drive only 50 Ohm keeps the junction within 125 C
(122.8 C), so at 85 C with fast devices pa60 must not be driven past 2 dB compression into a mismatched
load. The CB collector-base peak reaches at most 4.77 V there. The transistors were swept to +8 dBm available at every corner without a
simulation failure, but no damage limit of the input is claimed.

Electrical characteristics
--------------------------

Every row of the specification is listed below over the five corners. Figures come from a whole
``signoff run signoff/pa60.toml`` on the extracted core
(capacitance only) with the matches and the CE bias as schematic blocks, except those of the wired rows,
which come from the wired core of ``bench/wired.py`` in the same run, and those of the model rows, which come from the Verilog-A model fitted to
that run's own transistor sweeps. The power rows step the available power in 1 dB steps of 1 ns and measure
each step's last 0.6 ns, with ngspice at a reltol of 1e-4; steps of 1.5 ns read PAE at OP1dB about 0.06
point higher at tt, and 3 ns steps 0.2 point higher, as the bias feed and the junctions warm on (design
failures, "Newton tolerance drifting the power sweep"). The mu rows also run at 2.85, 3.0 and 3.15 V at every corner, and Typ
is the value at 3.0 V. The VB2 shift runs at 85 C and 3.15 V at every corner. Rows with samples run ten
fixed-seed mismatch samples at tt, and Typ is their mean. Stretch rows are printed and gate nothing.
signoff's own table labels these rows as met "on the schematic", although the netlist of every run
names pa_core as extracted by Magic.

.. include:: datasheet_table.rst

PAE at OP1dB is least at slow_hot, 10.81 % on the extracted core and 10.84 % in the wired view. The
output network brings 64.8 % of the collectors' 60 GHz power to the load (``make fit``,
``runs/fit/values.txt``), and the feed coils take most of the rest. The model's peak PAE is set by a
supply current linear in the output amplitude (see the model section).

Typical curves
--------------

All curves come from the extracted core, at the corners of the electrical table.

.. figure:: datasheet/sparam.png

   S21, S11 and S22 of the high range at tt, slow_hot and fast_cold (``sparam`` testbench).

.. figure:: datasheet/power.png

   Output power, transducer gain and PAE at 60 GHz against available input power, both ranges. Points
   are the transistors (``model`` testbench sweep to +8 dBm), dashed lines the fitted model, which is
   swept on to +20 dBm.

.. figure:: datasheet/mu.png

   mu from 1 to 300 GHz, both ranges (``sparam_wide`` testbench of ``records/datasheet.toml``). Up to
   120 GHz its least value is 1.0268, in the low range at fast_hot and 2.85 V (``mu_low``). Above 120 GHz the
   core's ground return takes it to 0.898 at 251 GHz in the high range at fast_cold, which the pending list
   keeps open.

.. figure:: datasheet/vb2.png

   DC shift of VB2 from idle against available input power, high range (``model`` testbench sweep).

.. figure:: pa_core_layout.png

   The drawn core, 198.4 by 70.4 um.

Behavioural model
-----------------

``model/pa60.va`` is a Verilog-A model for system simulation, compiled by OpenVAF (``make osdi`` writes
``build/pa60.osdi``). Its input is 50 Ohm to GND, and a mean-square detector with a 200 ps time constant
gives the input amplitude A. The output is a Norton source behind 50 Ohm whose voltage into a matched
load is G vin / (1 + (G A / Vsat)^(2p))^(1/(2p)), the Rapp AM-AM curve on the envelope. VCC draws
Iq + kdc A_out, where A_out is the output amplitude. RANGE above 0.6 V (half the 1.2 V logic level)
selects the high-range set.

.. code-block:: spice

   .model pa60m pa60 g_high=4.987 vsat_high=2.306 p_high=1.528 iq_high=36.22e-3 kdc_high=13.60e-3
   + g_low=3.928 vsat_low=2.187 p_low=2.485 iq_low=21.03e-3 kdc_low=19.77e-3
   ndut rfin rfout vcc gnd range pa60m

Load the file in ngspice with ``pre_osdi build/pa60.osdi`` or ``osdi`` in ``.spiceinit``. The
defaults of the file are the tt set. The ``model`` testbench fits G, Vsat and p at each corner to one
stepped transistor sweep a range (-25 dBm, then -16 to +8 dBm in 1.5 dB steps of 1 ns) by the least largest
gain error up to 1 dB compression, with the steps beyond it weighted by their rms error. Iq is the
current of the smallest step, with the 100 uA reference current, and kdc the least-squares slope from
1 dB compression on. It then runs the model through the same source and load and writes the set to
``fit.params`` in its run folder.

.. include:: model_table.rst

The largest gain difference up to 1 dB compression is 0.24 dB, in the low range at fast_hot, and 0.15 dB
or less in the high range. The low range's gain falls slowly from small signal and recovers a
little before it compresses, because the voltage-fed CE bias lets the core current rise with drive, and
a Rapp curve cannot follow that. The model has no AM-PM, no frequency response and no port mismatch:
it stands for the transistors at 60 GHz into 50 Ohm.

Verification
------------

The project's sign-off is ``signoff run`` on ``signoff/pa60.toml`` (every row of the specification, on
the extracted core) and ``signoff/pa_core.toml`` (DRC, LVS and one row on the core alone). Only its last
line SIGNOFF PASS is signed off. The rows and parts still open are listed in ``signoff/pending``. The
macro has no logic, so no logic testbench, flow or logic fault applies. The planted faults are the VB2
decoupling left out of the core (caught by ``s11``, which reads -6.16 dB at fast_cold without it), one
decoupling unit's ground tie left open in the drawing (caught by LVS), the CE base bus fed from one end of
its row (caught by ``wired_s11``), the core's ground port named gnd, which ngspice ties to node 0 past the
return (caught by ``ground_return``), and the collector feed coil's resistor written for Q = 1, which is
caught both by the model's gain and by the model's own OP1dB at slow_hot.

``make release`` runs ``signoff run --release`` on each configuration and keeps the logs in
``runs/release/``. Both configurations read SIGNOFF PASS there on this design.
