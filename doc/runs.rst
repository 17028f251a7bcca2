Sign-off run count
==================

One offset run (tt, 1.8 V, 27 C, no mismatch, 120 us chopped record) took
10.5 s on one core (``signoff sim signoff/chopamp.toml offset --corner tt
--samples 0``). The 340 chopped runs of the offset, duty and low common-mode
rows took 10.4 minutes on six jobs, about 10.6 s a run. The table counts the
runs of one ``signoff run signoff/chopamp.toml`` and estimates its time on
8 cores from those figures.

.. list-table::
   :header-rows: 1

   * - Row
     - Bench
     - Runs
     - Time a run (s)
     - CPU time (s)
   * - offset
     - offset
     - 2 corners x 2 temperatures x 20 samples = 80
     - 10.6
     - 850
   * - offset_low_cm
     - offset
     - 80
     - 10.6
     - 850
   * - offset_duty
     - offset
     - 2 duty ends x 80 = 160
     - 10.6
     - 1700
   * - ripple
     - offset
     - 20
     - 10.6
     - 210
   * - offset_frozen
     - frozen
     - 80
     - 2
     - 160
   * - gain_tt, gain
     - gain
     - 3 corners x 2 common modes = 6 (tt shared)
     - 21
     - 130
   * - gain_mismatch
     - gain
     - 20
     - 21
     - 420
   * - supply_current
     - power
     - 1
     - 5
     - 5
   * - bandwidth, phase margins, noise
     - ac, loop, noise
     - 3 each
     - 1
     - 10
   * - startup and its fault
     - startup
     - 3 + 3
     - 1.3
     - 10
   * - stage rows
     - stage
     - 3 corners x 4 points = 12
     - 1
     - 12
   * - switch_ron
     - switch
     - 6
     - 0.5
     - 3
   * - clock rows
     - clock
     - 3
     - 6
     - 10
   * - total
     -
     - about 480
     -
     - about 4300, or about 9 minutes on 8 cores

Two runs of ``.ci/run`` on clean clones of the same tree on 2026-12-25 spent
567 s and 696 s in ``make check``: 10 to 17 s of pytest and the rest in
``signoff run signoff/chopamp.toml``, with the planted start-up fault. The
first was timed at 71 minutes of CPU time on 8 cores; the CPU time of the
second was not measured. The CPU time is above the table's estimate because
the chopped runs share the cores and run slower than alone. Both runs gave the
same figures, those of the README's results table.
