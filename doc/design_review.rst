Design review
=============

The plan was reviewed before design work and again by a second reading of the
plan against the specification. Each finding below gives the failing case, its
severity, the fix, the test or run that covers it, and its state on the schematic
after the signoff run of 2026-12-24. "Met" means the covering rows and tests ran
and passed. Figures are worst cases over the three corners.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 1
     - The first 0 dB crossing of the loop gain cannot see the inner pole pair of
       N2 and OUT, so a buffer that rings or oscillates at 50 pF can show a large
       margin.
     - serious
     - pm_deg is the smallest margin over every crossing; small 10 mV steps at
       50, 100 and 150 pF and every trim code; the same steps in each mismatch
       sample.
     - Rows pm, stable and yield; the two-crossing cases in
       tests/test_measure_loop.py.
     - Met: 53.7 deg, 16.4 %, yield 1.0.
   * - 2
     - A2 of 12 to 14 dB cannot be built, because the N2 diode shares its gate
       voltage with the output device.
     - serious
     - A2 near 6 dB with R2 under 4 kOhm (7.1 dB and 2.2 kOhm at tt); A1 and A3
       from longer channels.
     - Row gain at every corner, 1.0 and 1.32 V, both temperature ends.
     - Pending: 68.3 dB against 80 dB, three attempts recorded in the design
       notes.
   * - 3
     - Rc set against an output pole that this topology does not have gives
       8 kOhm, which adds lag in the local loop and a second crossing at 50 pF.
     - serious
     - Zero at or just above the inner pair: Rc of 1.13 to 2.27 kOhm over the
       trim codes, 1.51 kOhm nominal.
     - Rows pm and stable at every trim code.
     - Met.
   * - 4
     - The start-up injected into the wrong node and released on a level a
       weak-inversion core never reaches; a core settled at the wrong current
       still passed the settling figure.
     - serious
     - Injector sinks current from the PMOS gate line, sensed by a copy of the
       NMOS diode against a long pull-up; settling only counts within 1.5x of the
       design current; row startup_off.
     - Rows startup and startup_off; the wrong-current cases in
       tests/test_measure_startup.py; the planted fault startup_short_pullup.
     - Met: 11.1 us worst, 0.029 %; the fault is caught.
   * - 5
     - A failed operating point becomes the end of a transient, so AC figures
       can come from a dead bias; the 0.1 % band is below the default tolerance.
     - serious
     - AC benches print the core current and OUT minus the reference, and the
       run fails outside 1.5x or beyond 20 mV; the step bench runs at reltol 1e-4.
     - Rows function and function_typical; the dead-bias cases in
       tests/test_measure_oppoint.py and tests/test_measure_loop.py.
     - Met: 0.44 mV and 0.042 mV.
   * - 6
     - UGB falls to 1.89 MHz at ss, wcs, 85 C, 1.0 V with a small pair and an
       NMOS core with its well at the rail.
     - serious
     - PMOS core with the K device's well on its source; pair W/L of 40; Cc set
       from the simulated UGB at that condition.
     - Row ugb at every corner at 1.0 V, both temperature ends.
     - Met: 2.43 MHz.
   * - 7
     - Transmission-gate trim switches do not conduct at the N1 level at 1.0 V,
       slow and cold.
     - moderate
     - NMOS-only switches of 200/1 um; 30 Ohm at ss, -20 C, 1.0 V, 8 % of one
       unit (op run outside CI).
     - Row stable at every trim code and 50, 100 and 150 pF.
     - Met.
   * - 8
     - Headroom is tightest at both ends; a long weak NMOS mirror would leave N1
       below 0.1 V at ff, 85 C.
     - moderate
     - N1 window of 0.15 to 0.45 V; mirror 8/8 um. N1 reads 0.23 V at ff, 85 C,
       1.32 V and 0.34 V at ss, -20 C, 1.0 V.
     - Rows settle and gain at fast_hot.
     - Settle met (0.53 us); gain pending as in 2.
   * - 9
     - Start-up leakage is worst at ff MOS with wcs passives, 85 C, 1.32 V, a
       crossing the plan did not list.
     - moderate
     - Crossings run outside CI by ``make crossings``: ff MOS with wcs passives
       (85 C, 1.32 V) and ss MOS with bcs passives (-20 C, 1.0 V).
     - Every row of the specification at those two corners, recorded in the
       design notes.
     - Run: startup_off met (0.032 % injector); every row met there except
       gain (68.0 dB), which is pending as in 2.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 18 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 10
     - The 10 mV step runs only across load and trim, so a pair that rings at
       50 pF on a low supply or a hot die (ff, 85 C, 1.0 V) would go unseen.
     - moderate
     - Project row stable_crossed: the step at 50 and 150 pF at both supply and
       both temperature ends, at every corner.
     - Row stable_crossed in CI.
     - Met: 14.2 % worst (fast_hot, 150 pF, 85 C, 1.32 V), 5.1 % at 50 pF.
   * - 11
     - Trim switches sized for their resistance would put several pF on N1 if
       they sat on the Cc side, and the lag of the inner pair would eat the
       margin at 150 pF.
     - moderate
     - Cc connects to N1 and the Rc string with its switches connects to OUT,
       where the switch capacitance adds to the load.
     - Rows pm and stable at every trim code.
     - Met; built this way from the first cut.
