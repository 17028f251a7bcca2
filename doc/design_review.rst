Design review
=============

This table holds the ten findings of the plan's design review, two cases from
a second reading of the plan (clock duty cycle and input common mode), one
change made during design (the feedback tap's source resistance), the
eight findings of a review of the first landed circuit (rows 14 to 21), and
the eleven findings of the reviews of the signed-off design and of the
ripple-reduction plan (rows 22 to 32), one finding of a reading of the
README and the datasheet against the circuit (row 33), and one finding of a
KLayout run of the kit's rules on the drawn blocks (row 34). Each
row gives the failing case, its severity, the fix, and the row or run that now
covers it. Row names are those of ``signoff/chopamp.toml``, its included
limits and ``signoff/chop_stage.toml``.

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
       pfet_01v8 (threshold near -1.17 V cold) leave the pair in triode.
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
   * - 14
     - The start-up bench hung the tail and sink units straight on vbn and
       left out the sink-gate filter. With the filter in place the tail
       current settled at 30.7 to 38.8 us and the sink current after 50 us,
       at 1.6 V, against 20 us.
     - serious
     - The bench ramps the whole amplifier and takes the later of the tail's
       and the sink's last exit from their 1 % bands, each checked against
       its own design current. A switch shorts the filter during power-up
       and is released by a small current once the bias runs.
     - ``startup`` (11.5 to 12.9 us at 1.6 V) and the fault
       ``tests/faults/startup_unconnected.patch``
   * - 15
     - The tail units ran at 0.15 to 0.36 V of drain voltage and the sink
       units at the output, so v(o1) - v(g) was -4.0 to -5.2 mV without
       mismatch, -26 to -34 uV at the input.
     - serious
     - The sink is cascoded by copies of the drawn pair finger with their
       gates on the input common mode, so its units copy the tail's drain
       voltage. The loads and M6 are 8 um long, which cuts the part left by
       M6's own drain voltage.
     - ``o1_balance`` (within +/-0.5 mV at the offset row's points, no
       mismatch), ``offset``
   * - 16
     - The chopped offset moved about 4.3 uV for each fF of one-sided clock
       coupling, with about 19 uV of margin before extraction.
     - serious
     - The input chopper and demodulator are drawn as mirror images about the
       pair's axis, and every phase line runs across both halves. The
       margin of the offset rows grew with rows 15 and 18.
     - ``coupling_g`` and ``coupling_d`` of ``signoff/chop_stage.toml``
       (0.2 fF or less, from the extracted netlist), ``offset`` on the
       extracted chop_stage
   * - 17
     - The stage bench read device parameters of chop_stage, which
       extraction renumbers.
     - serious
     - Drain voltages come from the labelled nets d1, d2, g, g1, g2 and tail,
       and VDSsat from replica devices that the bench holds at those
       voltages.
     - ``stage_gain``, ``pair_headroom``, ``tail_headroom`` on the extracted
       chop_stage
   * - 18
     - The demodulator switches copied the input switches (w 40 um) and
       their injection gave about -9 uV.
     - moderate
     - The demodulator is sized on its own on-resistance at g (0.68 to
       1.23 V): transmission gates of w 8 um and l 0.5 um, a tenth of the
       input switches' channel charge.
     - ``switch_ron``
   * - 19
     - The chopped offset was divided by the nominal gain of 100, not by the
       closed-loop gain of about 97.
     - moderate
     - The offset and frozen benches divide by the closed-loop gain of the
       same netlist and sample, from an .ac at 10 Hz with the clock held.
     - ``offset``, ``offset_frozen``, the ``closed_loop_gain`` figure
   * - 20
     - The offset record was not shown to be settled at 120 us.
     - moderate
     - The windows ending at 120 and 200 us were compared on the worst
       sample of the ss offset run (``doc/runs.rst``). The comparison also
       showed that ngspice's default reltol moved the chopped offset by 2 to
       10 uV, so the offset bench runs at reltol 1e-4.
     - the settling run in ``doc/runs.rst``
   * - 21
     - The switch row covered only copies of the input switches at the input
       common mode, not the demodulator at g.
     - moderate
     - The switch bench holds both phases on in chop_stage itself and
       measures an input path at vcm and a demodulator path at g, so it also
       sees the layout.
     - ``switch_ron`` (vcm 0.72 and 0.90 V, -40 and 85 C, every corner) in
       both configurations
   * - 22
     - The model left out the o1 demodulator's charge packet. Its offsets were
       6.4 and 3.3 uV against the transistors' 13.7 and 10.0 uV on the same
       samples, and its even harmonics were 8 to 10 dB low.
     - moderate
     - The model bench measures a packet at o1 for each phase and the model
       adds it at each phase's closing edge.
     - ``model_ripple``, ``model_ripple_rrl`` and the model's tests
   * - 23
     - No test caught a swapped sign or a doubling of the charge packets, or
       an inverted ripple.
     - moderate
     - Tests run the model with packets alone against 2 fchop (q_inp rs -
       q_fb (rf || rg)) with its sign, and a doubled packet and an inverted
       ripple each fail a test.
     - ``tests/test_model.py``
   * - 24
     - model_ripple passed only because both samples had large offsets; the
       missing spike gave more than 20 % below about 4 mVpp of ripple.
     - moderate
     - The model bench prints the error of the 250 kHz component beside the
       peak-to-peak error.
     - the model bench's figures in every sign-off run
   * - 25
     - The datasheet listed a minimum ripple of -10.27 mVpp, the mean less
       3 sigma of a peak-to-peak figure.
     - minor
     - A row judged on mean + 3 sigma with one limit gives only that side in
       the table of characteristics.
     - ``tests/test_characteristics.py``
   * - 26
     - o1_balance read +0.633 mV at fs, 85 C, vcm 0.72 V, and the fs and sf
       corners were never run.
     - minor
     - The crossings add fs at 85 C and sf at -40 C, both at 1.6 V, with the
       o1 balance at both common modes.
     - ``doc/crossings.rst``
   * - 27
     - Noise and bandwidth at ss and 85 C were tighter than the worst figures
       reported, because those rows ran only at each corner's own
       temperature.
     - minor
     - Own rows repeat the noise, bandwidth and loop phase margin at -40 and
       85 C at every corner.
     - ``noise_temperatures``, ``bandwidth_temperatures``,
       ``phase_margin_temperatures``
   * - 28
     - The README said that a slow supply ramp leaves the filter bypass open.
     - minor
     - A 1 ms ramp was simulated at ss, -40 C, and the README now says what it
       does.
     - the slow-ramp run in ``doc/runs.rst``
   * - 29
     - A per-period loop gain of 0.1 to 0.5 could not give a 15 us time
       constant, and a continuous gm3 into a MOS or MIM cint spreads 2.6 times
       over the corners.
     - serious
     - gm3 runs from a copy of the bias unit and gm4 from the first stage's
       tail, so both follow the bias current, and the loop gain measured with
       0.3 uA of offset current is 0.37 at ss, 0.41 at tt and 0.63 at ff.
       gm4 is about 15 uS at tt, above the plan's 10 uS, because a narrower
       pair lost its range and its gain at ss. The noise rows at both
       temperature ends bound what it adds.
     - ``ripple_settling`` (60 us at ss and ff), the loop-gain runs in
       ``doc/runs.rst``
   * - 30
     - A held or stopped clock with rrl high closes a static integrating loop
       that freezes the output.
     - serious
     - A clock-loss detector resets the integrator when the clock stops and
       releases it 4.5 to 11 us after edges return.
     - ``clock_stop_gain``, and every held-clock bench, which sees the loop in
       reset
   * - 31
     - A model row at rrl low cannot vouch for long records at rrl high.
     - serious
     - The model gains the sampled loop, and an own row compares it with the
       transistors at rrl high on the same two samples.
     - ``model_ripple_rrl``
   * - 32
     - The CI CPU budget of 12,000 s was not shown to hold.
     - moderate
     - Every deck runs one ngspice thread, the chopped transients use KLU, and
       .ci/run prints the user plus system time of ``make check``, which
       ``doc/runs.rst`` records with the run table.
     - the CI log and ``doc/runs.rst``
   * - 33
     - The README and datasheet claimed more than the circuit does: the offset
       at 1.98 V, the loop's cancellation at 1.6 V and cold, ripple settling
       after power-up, and the clock-loss time.
     - moderate
     - Each claim now states its conditions and failing case.
     - none; no row runs these cases
   * - 34
     - Two contacts on the start switch's gate pad in bias were enclosed by
       npc 0.075 um, under the 0.1 um of licon.15, and neither DRC deck that
       signoff runs checks npc enclosure outside areaid:core.
     - serious
     - The npc of each gate pad in bias reaches 0.1 um past its outer
       contacts.
     - ``test_npc_encloses_every_poly_contact`` in
       ``tests/test_layout_markers.py``, on all six drawn blocks
