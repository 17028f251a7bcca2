Sign-off runs
=============

Every row of ``signoff/chopamp.toml`` simulates chop_stage from its extracted
layout (capacitance only) and the other cells from their schematics. Every
deck runs ngspice on one thread (``set num_threads=1`` opens each .control
section), and the chopped transients use the KLU solver and a step limit of
80 ns. One offset run with the ripple-reduction loop enabled (ss, 1.6 V,
-40 C, one mismatch sample, 120 us chopped record, extracted chop_stage)
took 27.7 s of CPU with the default step limit of 20 ns and 22.0 s with
80 ns, on a machine busy with seven other runs, and the schematic of the same
point took 31.2 s with the default solver and 24.2 s with KLU (recorded
below). The table counts the runs of one ``signoff run signoff/chopamp.toml``.

.. list-table::
   :header-rows: 1

   * - Row
     - Bench
     - Runs
   * - offset
     - offset
     - 2 corners x 2 temperatures x 20 samples = 80
   * - offset_low_cm
     - offset
     - 80
   * - offset_duty
     - offset
     - 2 duty ends x 80 = 160
   * - ripple, residual_ripple
     - offset
     - 20, shared
   * - offset_rrl_low
     - offset
     - 20 (ss, 1.6 V, -40 C, loop disabled)
   * - ripple_settling
     - offset
     - 2 corners x 5 samples = 10
   * - o1_balance_chopped
     - offset
     - 2 corners x 2 temperatures x 2 common modes = 8, no mismatch
   * - offset_frozen, o1_balance
     - frozen
     - 80 with mismatch, 8 without
   * - gain_tt, gain
     - gain
     - 3 corners x 2 common modes = 6
   * - gain_mismatch
     - gain
     - 20
   * - supply_current
     - power
     - 1
   * - bandwidth, phase margins, noise, and their rows at -40 and 85 C
     - ac, loop, noise
     - 9 each
   * - clock_stop_gain
     - clockstop
     - 3
   * - startup and its fault
     - startup
     - 3 + 3
   * - stage rows
     - stage
     - 3 corners x 2 temperatures x 2 common modes = 12
   * - switch_ron
     - switch
     - 12
   * - clock rows
     - clock
     - 3
   * - model_ripple, model_ripple_rrl
     - model (one ngspice run and one model run a sample)
     - 2 samples at tt, each with the loop disabled and enabled = 4
   * - bias fault against bandwidth
     - ac
     - 3
   * - crossed correction pair against ripple_settling
     - offset
     - 10

The 388 offset runs carry most of the CPU time. ``make check``, with pytest
and both configurations, used 11,971 s of user plus system CPU time (GNU
time, printed by ``.ci/run``) on a clean clone of 29d7c66 on eight cores, and
took 1,815 s. The budget is 12,000 s, so that a build machine with two cores
finishes within two hours. After that run the frozen bench's held transient
was given a step limit of 200 ns, which left its figures unchanged to the
printed digit on one sample and took 0.7 s in place of 2.7 s. Before the loop, with two ngspice threads a run and neither KLU nor the
80 ns step limit, the same command used 11,890 s.

Recorded runs
-------------

Settling of the offset record
   The offset bench was run over its locked row (tt and ss, 1.6 V, -40 and
   85 C, 20 samples) with ``signoff sim`` on the library and extracted
   chop_stage of ``signoff/chopamp.toml``, before the ripple-reduction loop
   was added. The run decks of the worst sample at each ss point were then
   run again in ngspice with the stop time moved from 120 to 200 us. The
   means over the ten periods ending at 120 and at 200 us agree within 1 uV:

   .. list-table::
      :header-rows: 1

      * - Point
        - Sample
        - Window ending at 120 us
        - Window ending at 200 us
      * - ss, 1.6 V, -40 C
        - 15
        - -15.89 uV
        - -15.49 uV
      * - ss, 1.6 V, 85 C
        - 10
        - -14.83 uV
        - -14.80 uV

Step control of the chopped offset
   The run deck of one mismatch sample at ss, 1.6 V, 85 C, from an earlier
   state of stage2 with eight M6 fingers of w 14 um, was run in ngspice with
   several tolerances (120 us record, window ending at 120 us):

   .. list-table::
      :header-rows: 1

      * - Options
        - Offset
        - Run time
      * - reltol 1e-3 (default)
        - -10.81 uV
        - 22 s
      * - reltol 3e-4
        - -2.99 uV
        - 36 s
      * - reltol 1e-4
        - -8.83 uV
        - 46 s
      * - reltol 3e-5
        - -8.85 uV
        - 73 s
      * - reltol 1e-4, 5 ns step limit
        - -8.91 uV
        - 106 s
      * - gear, reltol 1e-3
        - +0.75 uV
        - 22 s
      * - gear, reltol 3e-4
        - -8.81 uV
        - 55 s
      * - gear, reltol 1e-4
        - -8.88 uV
        - 62 s

   The offset bench runs at reltol 1e-4.

Solver and step limit with the loop enabled
   The run decks of sample 1 at ss, 1.6 V, -40 C and at tt, 1.6 V, 85 C
   (extracted chop_stage, loop enabled, reltol 1e-4, KLU) were run again
   with other step limits. The offset and ripple do not move:

   .. list-table::
      :header-rows: 1

      * - Point
        - Step limit
        - Offset
        - Ripple
        - CPU time
      * - ss, -40 C
        - 20 ns
        - -11.3270 uV
        - 1.7932 mVpp
        - 27.7 s
      * - ss, -40 C
        - 40 ns
        - -11.3282 uV
        - 1.7909 mVpp
        - 23.6 s
      * - ss, -40 C
        - 80 ns
        - -11.3271 uV
        - 1.7927 mVpp
        - 22.0 s
      * - tt, 85 C
        - 20 ns
        - -8.5556 uV
        - 0.7047 mVpp
        - 26.7 s
      * - tt, 85 C
        - 80 ns
        - -8.5569 uV
        - 0.7046 mVpp
        - 21.1 s

   The schematic deck at ss, -40 C without mismatch gave -8.0043 uV in 31.2 s
   with ngspice's default solver and -7.9865 uV in 24.2 s with KLU.

Loop gain of the ripple-reduction loop
   A copy of the offset bench with a 0.3 uA current source from d1 to ground,
   the schematic of every cell and no mismatch, was run at tt, ss and ff on
   the final circuit. The source is chopped by the demodulator as the pair's
   offset current is, and gives 57 to 67 mVpp of ripple before the loop
   releases. The excess of each period's ripple over its final value falls by
   the ratio below from one period to the next, so the per-period loop gain is
   one less that ratio. At ff the excess rings once, as the plan's review
   expected of a continuous integrator above a gain of about 0.6.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Ratio per period, first periods
        - Loop gain
        - Final ripple
        - Within 1 mVpp of final after the clock's start
      * - ss, 1.6 V, -40 C
        - 0.61 to 0.64
        - 0.37
        - 2.7 mVpp
        - 44 us
      * - tt, 1.8 V, 27 C
        - 0.55 to 0.63
        - 0.41
        - 1.3 mVpp
        - 40 us
      * - ff, 1.98 V, 85 C
        - 0.30 to 0.44
        - 0.63
        - 1.5 mVpp
        - 28 us

   With gm3's tail a third smaller the same case needed 76 us at ss, and with
   it a third larger the ripple at ff rang for several periods (recorded in
   the design failures).

Clock loss and return
   A copy of the clockstop bench whose clock is held high from 20 to 40 us
   and runs again from its rising edge at 40 us was run at each corner
   (schematic of every cell, no mismatch, loop enabled). rst rose 8.0 us
   (tt), 12.3 us (ss) and 5.2 us (ff) after the clock stopped, and fell
   7.0 us (tt), 10.9 us (ss) and 4.5 us (ff) after it returned, so the loop
   restarts on a clock that has run for at least a whole period.

Ripple with the loop disabled and enabled
   ``make ripple-modes`` runs the offset bench at tt, 1.8 V, 27 C on the same
   20 mismatch samples with the loop disabled and enabled (extracted
   chop_stage, commit 039c41c). The ripple, |mean| + 3 sigma, is 32.6 mVpp
   disabled and 1.40 mVpp enabled, 23 times less (27.4 dB). The offset's
   sigma is 6.6 uV disabled and 8.9 uV enabled, with means of 11.8 and
   11.2 uV.

Slow supply ramp
   A copy of the startup bench with a 1 ms ramp to 1.6 V and a 1.2 ms record
   was run at ss, -40 C, from the schematics of every cell. The bypass gate
   byp followed the supply to 1.13 V at 0.71 ms, when the bias started, and
   then fell to ground. The tail and sink currents were within 1 % of their
   final values (15.3 and 30.5 uA) from 0.96 ms, before the ramp ended.

Source resistance at inp
   ``signoff sim`` of the offset bench at tt and ss, 1.6 V, -40 and 85 C,
   without mismatch, with ``--at rsource=1000,1500``, before the
   ripple-reduction loop was added:

   .. list-table::
      :header-rows: 1

      * - Point
        - 1 kOhm
        - 1.5 kOhm
      * - tt, -40 C
        - -4.86 uV
        - +1.58 uV
      * - tt, 85 C
        - -4.59 uV
        - -2.03 uV
      * - ss, -40 C
        - -7.59 uV
        - -1.26 uV
      * - ss, 85 C
        - -6.52 uV
        - -2.15 uV

Crossings
   ``make crossings`` writes ``doc/crossings.rst``.
