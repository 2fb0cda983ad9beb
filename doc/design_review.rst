Design review
=============

The plan of pa60 was reviewed before any design work by reviewers who had only the requirements and the plan.
They worked concrete cases by hand and reported the faults they could show. The plan was changed for each
finding, and no requirement was eased. A second reading of the plan later added case S1. The table keeps
each case, the fix and the test or run that covers it. "State" says what the project shows today.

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
     - One stepped-amplitude transient a sweep (1.5 ns steps), a 15 ns dwell only where the VB2 shift is
       measured, a damping rppd in the VCC decoupling, RF arrays as one kit instance with ``m``.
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
     - A x10 pre-mirror to a 1 mA reference cell at the core's density, 1:30 to the core, and a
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
     - ``make margins`` (mu from 1 to 300 GHz with series inductance at VB2 and in the emitter ground)
     - open, waits for the layout
   * - R8
     - A tenth of the output DC block costs only 0.2 to 0.35 dB, so a fault planted there is never caught.
     - blocks CI
     - The circuit faults are the VB2 decoupling left out (caught by ``mu_high``) and the collector feed
       coil's resistor written for Q = 1 (caught by the model's 60 GHz gain).
     - the faults check of ``signoff run``
     - open, the faults are planted with the model and the layout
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
