Sign-off runs
=============

Every row of ``signoff/chopamp.toml`` simulates all six blocks from their
extracted layouts (capacitance only). Every deck runs ngspice on one thread
(``set num_threads=1`` opens each .control section), and the chopped
transients use the KLU solver and a step limit of 200 ns; the offset bench
also runs at reltol 1e-4 and trtol 12. One offset run at ss, 1.6 V, 85 C
without mismatch took 25.5 s of CPU with only chop_stage drawn, 31.5 s with
every block extracted and fbnet of 200 units, and 27.0 s with fbnet of 72
units (idle machine, recorded in the design failures). The table counts the
runs of one ``signoff run signoff/chopamp.toml``.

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
   * - ripple_settling, ripple_corners
     - offset
     - 2 corners x 5 samples = 10, shared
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
   * - output_swing_high, output_swing_low
     - swing (dc sweep)
     - 3 corners x 2 common modes = 6, at 1.6 V
   * - psrr_1k, psrr_250k
     - psrr
     - 3
   * - block areas and their sum
     - area (command), and each drawn cell
     - 1
   * - bias fault against bandwidth, rebuilt with ``make gds``
     - ac
     - 3

The 378 offset runs carry most of the CPU time. ``make check``, with pytest
and every configuration, used the user plus system CPU time below (GNU time,
printed by ``.ci/run``) on eight cores. The budget is 12,000 s, so that a
build machine with two cores finishes within two hours.

.. list-table::
   :header-rows: 1

   * - Run
     - Blocks simulated from their extraction
     - Offset run, mean
     - make check CPU
   * - clean clone of 29d7c66
     - chop_stage
     - 25.9 s
     - 11,971 s
   * - first run with every block drawn, fbnet of 200 units, other runs on the machine beside it
     - all six
     - 39.2 s
     - 15,706 s
   * - fbnet of 72 units, 200 ns step limit, other runs on the machine beside it
     - all six
     - 35.2 s
     - 13,804 s
   * - the same, machine otherwise idle
     - all six
     - 30.0 s
     - 13,111 s
   * - clean clone of f15f437: offset bench at trtol 12, crossed-correction
       fault in rrl's configuration
     - all six
     - 28.2 s
     - 12,310 s
   * - clean clone of a130e43: gain bench at trtol 20, swing step 200 uV
     - all six
     - 27.7 s
     - 11,837 s
   * - clean clone of e7d4d7c: gain bench at trtol 12
     - all six
     - 28.4 s
     - 12,207 s
   * - clean clone of fbbac2f: the benches of e7d4d7c, on a slower machine
     - all six
     - 79.0 s
     - 33,540 s

The mean is the wall time of the offset runs, eight at a time. After the
f15f437 run the swing sweep was given a step of 200 uV (both ends moved by
under 1 mV at ff, 1.6 V) and the gain bench trtol 20, which took 473 s off
in the a130e43 run (1,756 s) but moved the gain at ss and vcm 0.9 V from 39.74
to 39.91 dB, although three other points had moved by at most 0.02 dB. The
gain bench now runs at trtol 12, which moved ss, ff and one tt sample by at
most 0.034 dB against the default 7 and takes a quarter off each run, about
50 s of CPU more than trtol 20 over the 26 gain runs. The clean-clone run of
e7d4d7c (1,789 s) used 12,207 s, over the budget: its gain runs took 441 s in
all, and its offset runs averaged 28.4 s against 27.7 s in the a130e43 run
with the same offset bench, so the offset runs alone vary by about 3 % (300 s)
from run to run. The clean-clone run of fbbac2f, whose benches and cells
are those of e7d4d7c, took 4,837 s and used 33,540 s on a machine where one
offset run (tt, 85 C, sample 17) took 48 s alone; its mean above is taken
from the times at which each run's deck and log were written. The budget
stands open in ``signoff/pending``. A tighter offset bench was
tried and refused: trtol 13 and 14 moved single samples by 1 to 2.3 uV, a
charge tolerance of 1e-13 C halved the run time but moved samples by up to
3.2 uV, a 400 ns step limit saved nothing, and ending the record at 100 or
110 us lowered the offset rows by up to 2.7 uV, because the offset still
creeps after 80 us. The offset row set itself (378 runs) is unchanged.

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

Ripple with the loop disabled and enabled
   ``make ripple-modes`` runs the offset bench at tt, 1.8 V, 27 C on the same
   20 mismatch samples with the loop disabled and enabled (every block
   extracted, commit f15f437). The ripple, |mean| + 3 sigma, is 37.6 mVpp
   disabled and 1.78 mVpp enabled, 21 times less (26.5 dB). The offset's
   sigma is 6.2 uV disabled and 6.0 uV enabled, with means of 9.0 and
   10.0 uV. The same run with only chop_stage drawn (commit 039c41c) gave
   32.6 and 1.40 mVpp, and sigmas of 6.6 and 8.9 uV.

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
