Sign-off runs
=============

Every row of ``signoff/chopamp.toml`` simulates chop_stage from its extracted
layout (capacitance only) and the other cells from their schematics. One
offset run (ss, 1.6 V, 85 C, one mismatch sample, 120 us chopped record)
takes 22 s with ngspice's default reltol and 46 s at the offset bench's
reltol of 1e-4, alone on one core (recorded below). The table counts the runs of one
``signoff run signoff/chopamp.toml``.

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
   * - ripple
     - offset
     - 20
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
   * - bandwidth, phase margins, noise
     - ac, loop, noise
     - 3 each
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
   * - model_ripple
     - model (one ngspice run and one model run a sample)
     - 2 samples at tt = 2
   * - bias fault against bandwidth
     - ac
     - 3

The 340 offset runs carry most of the CPU time. One model run takes about
35 s (30 s of ngspice, of which 23 s is the chopped transient, and 4 s of the
model in Icarus Verilog). The whole ``make check``, with the model bench and both
configurations, took 1157 s in ``.ci/run`` on a clean clone on 2026-12-25.

``signoff run signoff/chop_stage.toml`` takes about 10 s: Magic and KLayout DRC,
LVS, extraction, six switch runs, the coupling bench and the planted layout
fault.

Recorded runs
-------------

Settling of the offset record
   The offset bench was run over its locked row (tt and ss, 1.6 V, -40 and
   85 C, 20 samples) with ``signoff sim`` on the library and extracted
   chop_stage of ``signoff/chopamp.toml``. The run decks of the worst sample
   at each ss point were then run again in ngspice with the stop time moved
   from 120 to 200 us. The means over the ten periods ending at 120 and at
   200 us agree within 1 uV:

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

Source resistance at inp
   ``signoff sim`` of the offset bench at tt and ss, 1.6 V, -40 and 85 C,
   without mismatch, with ``--at rsource=1000,1500``:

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
