Design review
=============

This table holds the ten findings of the plan's design review, two cases from
a second reading of the plan (clock duty cycle and input common mode), and one
change made during design (the feedback tap's source resistance). Each row gives the failing
case, its severity, the fix, and the row or run that now covers it. Row names
are those of ``signoff/chopamp.toml`` and its included limits.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - First-stage headroom at ss, -40 C, 1.6 V, vcm 0.90 V. Loads of
       pfet_01v8 (|VT| near 1.17 V cold) leave the pair in triode.
     - serious
     - Loads and the second-stage device are pfet_01v8_lvt, and a gm/ID table
       of pfet_01v8_lvt is built beside the other three.
     - ``pair_headroom`` and ``tail_headroom`` (stage bench, vcm 0.72 and
       0.90 V, 1.6 V, -40 and 85 C, every corner)
   * - 2
     - Load and second-stage current densities differ, so o1 departs from g
       after the demodulator and the difference is not chopped.
     - serious
     - The second-stage device is eight copies of the load finger. The tail
       and the sink are copies of one long bias unit (nfet_01v8, W 8 um,
       L 4 um), which halves the error left by their unequal drain voltages.
     - ``o1_minus_g_mv`` of the frozen and stage benches, ``offset``
   * - 3
     - A start-up bench that takes its final value from its own run passes a
       bias that never starts.
     - serious
     - The bench compares the final current with a second copy of the bias,
       held in its running state by a nodeset, and prints the run length
       outside 0.5 to 1.5 times of it. The start-up branch needs one lvt
       threshold.
     - ``startup`` and the fault ``tests/faults/startup_unconnected.patch``
   * - 4
     - Chopper switches at mid-rail are off at ss, -40 C, 1.6 V.
     - serious
     - nfet_01v8_lvt switches with L of 1 um, W of 40 um; the PMOS halves are
       equal in size for charge compensation.
     - ``switch_ron`` (vcm 0.72 and 0.90 V, 1.6 V, every corner), ``noise``
   * - 5
     - A long non-overlap holds the gate kick on the pair.
     - moderate
     - The clock generator keeps the non-overlap between 3 and 10 ns and the
       phase-to-complement skew under 1 ns.
     - ``nonoverlap_min``, ``nonoverlap_max``, ``phase_skew``, ``offset``
   * - 6
     - A1 of 46 dB is out of reach with lvt DIBL.
     - moderate
     - A budget of 42 dB. The pair and load fingers are 4 um long, which gives
       43 to 44 dB.
     - ``stage_gain``
   * - 7
     - A 1 kOhm feedback unit loads the output and one unit sets the gain
       spread.
     - moderate
     - 2 kOhm res_high_po units, with two units in parallel for Rg and two
       strings of 99 units for Rf (see row 13 for the change from four).
     - ``gain_tt``, ``gain``, and ``gain_mismatch`` (20 samples at tt, sigma
       0.08 dB)
   * - 8
     - The feedback network has no substrate port.
     - moderate
     - fbnet has the ports out, fb, ref and vss, and every resistor body is
       on vss.
     - the schematic; LVS once drawn
   * - 9
     - Sign-off CPU time was underestimated.
     - moderate
     - The frozen bench is an operating point and a short transient, chopped
       records end at settling plus 10 periods, and the run count is kept in
       the CI notes.
     - the CI log's time and the counted run table in ``doc/runs.rst``
   * - 10
     - The input chopper and demodulator polarity was not fixed, and the wrong
       pairing gives positive feedback.
     - moderate
     - In ph1 inp drives the gate of the device whose drain is switched to
       o1 (m2, d2), and d1 is the diode side. ph2 swaps both.
     - ``gain_tt``, ``gain``
   * - 11
     - The clock's duty cycle D is passed to ph1 and ph2, so the first-stage
       offset averages to Vos1 (2D - 1) and a 51 % clock adds 70 uV.
     - serious
     - The clk port requires a duty cycle of 50 +/- 0.3 %, which the port
       table and datasheet state. The offset bench runs at both ends of that
       range with mismatch.
     - ``offset_duty``
   * - 12
     - The offset row runs only at vcm 0.90 V, while the tail has least
       headroom and the tail and sink differ most in drain voltage at
       0.72 V.
     - moderate
     - The offset bench also runs at vcm 0.72 V with the full mismatch run at
       each offset-row point.
     - ``offset_low_cm``, ``tail_headroom``
   * - 13
     - The input chopper's injected charge flows through unequal source
       resistances: 1 kOhm of bridge at inp against about 2 kOhm of feedback
       tap at inn. At tt this gave -90 uV of input offset without mismatch,
       -49 uV with the source resistances equal.
     - serious
     - Rf is two strings of 99 units and Rg is two units in parallel, so fb
       sees 0.99 kOhm. The output load becomes 100 kOhm, which lowers A2 by
       about 4 dB and leaves the gain within its limits.
     - ``offset``, ``gain_tt``, ``gain``, ``noise``
