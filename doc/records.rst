Model records
=============

The long records come from chopamp_model (``model/chopamp.sv``) driven by
``model/records_tb.sv``. The testbench holds the bridge signal at 0 V, steps it
by 1 mV once the record of interest is over, and writes ``time vo vi`` every
40 ns from shortly before the start of that record. The step gives the
closed-loop gain that the output offset is divided by. ``tools/records.py``
runs the testbench, reduces the records with the averaging functions of
benches/chopped.py and draws the figures. Every figure on this page comes from
the model, not from the schematic or the extracted layout.

The testbench is compiled by Verilator 5.046 (``--binary --timing
--no-sched-zero-delay -O3``), because Icarus Verilog takes 8 to 12 s for each
millisecond of model time at a 1 ns step. With the model's clock counting
whole steps, a 710 us record on the tests' trial parameter set
(``tests/cases/records_params.txt``, 1 ns step) was written by both simulators
and the two record files were identical, character for character.

Parameters
----------

Both records read ``build/model/params_tt.txt``, with sha256
``568160c97e66ff41d0076d2d82ae484c94f7975548edef28da6e2ddeac714aa2``, which
``make model-params`` copies from the model bench's run at tt, 1.8 V, 27 C,
mismatch sample 1 (ngspice seed 1), with chop_stage extracted by Magic and the
other cells from their schematics. The file itself names neither the sample nor
the corner, so these are taken from that run's folder. The parameters are
measured on the transistors alone, so the model's clock change left the file
unchanged, and the bench's run after the change wrote the same sha256. The
values that the figures below depend on most are:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - fchop, duty, tgap
     - 250 kHz, 0.50013, 5.75 ns
   * - vos_chop, vos_fixed
     - 453.9 uV, 1.03 uV
   * - q_inp_ph1, q_inp_ph2
     - 5.35 fC, 4.91 fC
   * - q_fb_ph1, q_fb_ph2
     - -5.77 fC, -4.55 fC
   * - rs, rf, rg
     - 1000 Ohm, 98.92 kOhm, 990.2 Ohm
   * - gm1, cc, p1_hz
     - 163.8 uS, 16.54 pF, 6.68 MHz
   * - dt
     - 0.5 ns

Output spectrum
---------------

``make spectrum`` runs the model for 2 ms to settle and records the next
10,000 chop periods (40 ms). The spectrum is the numpy FFT of those 1,000,000
points with a periodic Hann window, scaled by the window's coherent gain of 0.5
and given as the rms amplitude of each 25 Hz bin. The record holds whole
periods, so 250 kHz falls on bin 10,000 and every harmonic on a bin. The
target took 51 s on one core after the Verilator build (8.6 s): 12.9 s for the
run at the parameter file's step, 26.5 s for the run at half that step, and 5.1
to 6.0 s to read and reduce each 50 MB record.

.. figure:: spectrum.png

   Output spectrum of the model at tt, sample 1, bridge input at 0 V
   (``make spectrum``, model). The dotted lines mark 250 kHz and its harmonics.

.. list-table::
   :header-rows: 1

   * - Frequency
     - Amplitude (dBV)
     - Amplitude (mV rms)
   * - 250 kHz
     - -52.29
     - 2.430
   * - 500 kHz
     - -92.85
     - 0.0228
   * - 750 kHz
     - -71.09
     - 0.279
   * - 1000 kHz
     - -98.58
     - 0.0118
   * - 1250 kHz
     - -79.55
     - 0.105

The odd harmonics fall close to 1/n\ :sup:`2`, as for the triangle that the
integrated chopper offset gives. The even harmonics lie 40 dB and more below
the fundamental. The same record at a duty of exactly 0.5 lowered both the
500 kHz and the 1000 kHz lines by 0.19 dB only, so they do not come from the
duty error.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - output ripple, mean of the peak-to-peak in each period
     - 8.426 mVpp
   * - dc output (mean over the 10,000 periods)
     - 0.6296 mV
   * - closed-loop gain, from the 1 mV step after the record
     - 98.463
   * - input-referred offset
     - 6.394 uV
   * - change of the offset between the first and last 200 periods
     - -8.4e-14 uV
   * - floor, median bin away from dc and the harmonics
     - -427 dBV
   * - floor, largest bin away from dc and the harmonics
     - -374 dBV (640.625 kHz)

The model has no noise, so its floor is numerical. The record repeats from
period to period to the ten digits that the testbench prints, so the floor is
set by the double-precision arithmetic of the FFT alone. The record is sampled
every 40 ns without a filter, so harmonics above 12.5 MHz fold back onto the
harmonics below it, and the levels near 12.5 MHz in the figure are not the
output's own.

The target runs the same record again with the model step halved (0.25 ns) and
fails when the offset moves by more than 0.2 uV, the ripple by more than 1 %,
or a harmonic by more than 1 % of the fundamental's amplitude.

.. list-table::
   :header-rows: 1

   * - Figure
     - dt 0.5 ns
     - dt 0.25 ns
     - Change
     - Bound
   * - input-referred offset
     - 6.3939 uV
     - 6.3947 uV
     - 0.0008 uV
     - 0.2 uV
   * - ripple
     - 8.4257 mVpp
     - 8.4272 mVpp
     - 0.0015 mVpp
     - 0.084 mVpp
   * - 250 kHz
     - 2.42984 mV rms
     - 2.43007 mV rms
     - 0.00023 mV
     - 0.024 mV
   * - 500 kHz
     - 0.022789 mV rms
     - 0.022799 mV rms
     - 0.000010 mV
     - 0.024 mV
   * - 750 kHz
     - 0.27900 mV rms
     - 0.27919 mV rms
     - 0.00019 mV
     - 0.024 mV
   * - 1000 kHz
     - 0.011781 mV rms
     - 0.011794 mV rms
     - 0.000013 mV
     - 0.024 mV
   * - 1250 kHz
     - 0.10526 mV rms
     - 0.10542 mV rms
     - 0.00017 mV
     - 0.024 mV

The spectrum passes this check.

Offset against chop frequency
-----------------------------

``make offset-vs-fchop`` runs the model at 25, 50, 100, 250, 500 and 1000 kHz,
once with the measured charge packets and once with all of them set to zero,
all other parameters as in the file except the model step, which is 0.125 ns
in place of the file's 0.5 ns (see Phase lengths), and the duty. The gap and
the skew between the phases, ph1 less ph2, come from the clock generator's
delays and do not scale with the period, so the sweep keeps both in time. At
each chop frequency the duty is 0.5 + (duty - 0.5) f/f0, with duty and f0 the
file's. Each run settles for 1 ms and averages the
output over the next 0.8 ms (20 to 800 whole periods). The 1 mV step follows 10
us later, and the gain is the change of the mean over another 0.8 ms window,
which starts 0.6 ms after the step. The ripple is the mean peak-to-peak over
the same 0.8 ms. A run fails when the means of the two halves of its window
differ by more than 0.1 uV at the input. The run at 1 MHz with packets is
repeated at half the model step, and the target fails when that moves its
offset by more than 0.2 uV. The target took 55 s with the Verilator build,
5.5 to 7.1 s for each pair of runs and 6.0 s for the run at half the step.

.. figure:: offset_fchop.png

   Input-referred offset and output ripple of the model against chop frequency
   at tt, sample 1 (``make offset-vs-fchop``, model).

.. list-table::
   :header-rows: 1

   * - fchop (kHz)
     - Offset with packets (uV)
     - Offset, packets zero (uV)
     - Injection term (uV)
     - Ripple (mVpp)
     - Closed-loop gain
   * - 25
     - 1.663
     - 1.153
     - 0.510
     - 65.94
     - 98.520
   * - 50
     - 2.176
     - 1.153
     - 1.022
     - 39.34
     - 98.513
   * - 100
     - 3.221
     - 1.165
     - 2.056
     - 20.73
     - 98.501
   * - 250
     - 6.395
     - 1.173
     - 5.223
     - 8.428
     - 98.462
   * - 500
     - 11.94
     - 1.206
     - 10.74
     - 4.231
     - 98.396
   * - 1000
     - 24.03
     - 1.278
     - 22.76
     - 2.136
     - 98.251

The injection term grows nearly in proportion to the chop frequency, from 0.51
uV at 25 kHz to 22.8 uV at 1 MHz, while the ripple falls as 1/fchop, from 8.43
mVpp at 250 kHz to 2.14 mVpp at 1 MHz. The packets' mean current through the
source and feedback resistances, 2 fchop (q_inp rs - q_fb (rf || rg)) with the
mean packet of each input, predicts 5.10 uV at 250 kHz and 20.4 uV at 1 MHz, so
the model gives 2.4 % more at 250 kHz and 11.6 % more at 1 MHz. Below 100 kHz the
ripple grows more slowly than 1/fchop (65.9 mVpp at 25 kHz against 84 mVpp by
scaling), because each phase then lasts long enough for the output to approach
the level that it settles to, G (vsig +/- vos_chop + vos_fixed), and this
bounds the ripple to 2 G vos_chop = 89 mVpp. Without packets the offset is
vos_fixed (1.03 uV) plus the share of vos_chop that the duty error leaves,
0.11 to 0.12 uV (see the table under Phase lengths), and it rises to 1.28 uV at
1 MHz.

The table and the figure above were made before the sweep kept the skew in
time, with the duty of the file at every chop frequency, and on the parameter
file of the model without its o1 packets. They have not been made again. The
duty error then scaled the skew with the period, from 10.75 ns at 25 kHz to
0.25 ns at 1 MHz (see Phase lengths), while the clock generator gives about
1 ns at every frequency. The duty share of vos_chop, 0.11 to 0.12 uV in that
table, is the part that the change moves.

The sweep changes the chop frequency alone. The model leaves out everything
that the transistors would change with it: the packets are the charges
measured at 250 kHz, and the transistors' packets, gap and switch settling
are not measured at any other frequency. The model has no noise, no 1/f
corner and no input current other than the packets, and its small-signal
parameters are those of one operating point. The curve is therefore the
injection offset that the 250 kHz packets would give, not a measured offset
of the amplifier, and its caption in the datasheet says so.

The run at 1 MHz with packets at half the model step (0.0625 ns) gave 24.04 uV,
0.0078 uV above the 24.03 uV at 0.125 ns, within the 0.2 uV bound. The other
chop frequencies were not repeated at half the step.

Phase lengths
-------------

The model counts whole steps of dt. A period is round(T/dt) steps long, and the
model stops when T is not a whole number of steps. With gap_steps = round(tgap/dt)
and ph1_end_steps = round(duty T/dt), ph1 is asserted for the steps k of the
period with gap_steps <= k < ph1_end_steps and ph2 for k >= ph1_end_steps +
gap_steps. The duty then has a resolution of one step, and the share of
vos_chop that the duty error leaves at the input is vos_chop (n1 - n2)/N, with
n1 and n2 the steps of ph1 and ph2 and N the steps of the period. The table
gives the counts of the parameter file (tgap 5.75 ns, duty 0.50013) at the
sweep's step of 0.125 ns (tgap to 46 steps), worked out from those formulas.
The phase-step testbench described under Failures of these runs confirms
that every period of a run has the same counts.

.. list-table::
   :header-rows: 1

   * - fchop (kHz)
     - Steps per period
     - ph1 steps
     - ph2 steps
     - ph1 - ph2, model (ns)
     - ph1 - ph2, exact edges (ns)
     - Duty share of vos_chop, model (uV)
   * - 25
     - 320000
     - 159997
     - 159911
     - 10.75
     - 10.63
     - 0.122
   * - 50
     - 160000
     - 79975
     - 79933
     - 5.25
     - 5.32
     - 0.119
   * - 100
     - 80000
     - 39965
     - 39943
     - 2.75
     - 2.66
     - 0.125
   * - 250
     - 32000
     - 15958
     - 15950
     - 1.00
     - 1.06
     - 0.113
   * - 500
     - 16000
     - 7956
     - 7952
     - 0.50
     - 0.53
     - 0.113
   * - 1000
     - 8000
     - 3955
     - 3953
     - 0.25
     - 0.27
     - 0.113

For exact edges the share is vos_chop (2 duty - 1) = 0.121 uV at every chop
frequency. At 250 kHz the model's share is 0.113 uV. The record testbench on
the 250 kHz timeline of the offset against chop frequency, run with the duty
set to 0.5 (3988 steps in each phase) and the file's other parameters, moved
the offset from 6.394 to 6.277 uV, by -0.117 uV, which agrees.

The step-halving check of the spectrum does not see the rounding at 250 kHz,
because at 0.25 ns ph1 is 7979 steps and ph2 7975, again 1.0 ns apart. A first
run of the offset against chop frequency at the file's step of 0.5 ns failed
its step-halving check at 1 MHz. There the two phases are equal at 0.5 ns (988
steps each), while at 0.25 ns ph1 is 1978 steps and ph2 1976, 0.5 ns apart,
which adds 0.227 uV of duty share, and the offset moved from 23.88 to 24.15 uV,
by 0.267 uV against the 0.2 uV bound. With the duty set to 0.5 the same halving
moved it by 0.013 uV only. The sweep now runs at 0.125 ns, where the 0.27 ns of
duty error at 1 MHz is two steps, and the check passes.

Failures of these runs
----------------------

Every run of the two targets passed its settling check. The largest
difference between window halves was 1.1e-14 uV. The first sweep at the
parameter file's step failed its step-halving check at 1 MHz, as described
under Phase lengths, and the sweep step was made 0.125 ns.

The first Verilator build of the clock that counts steps stopped on three
WIDTHEXPAND warnings, which Verilator 5.046 treats as errors: the 64-bit step
counts of chopamp_model were assigned from the 32-bit result of $rtoi. The
model now casts that result to longint, and the targets build without a
warning flag.

A trial of the offset against chop frequency with round parameter values (dt
1 ns, tgap 6 ns, duty 0.5, vos_chop 1 mV) failed at 1 MHz, on a model that
found its phases from floor(t/T) and real compares with tgap and duty T. The
means of the two halves of its window differed by -0.36 uV, and in a 6 ms run
the mean over 100 periods wandered over 1.8 uV at the input without settling.
Setting vos_chop to zero removed the wander. When a phase edge fell exactly on
a model step, rounding moved it by one step in some periods and not in others.
ph1 and ph2 then differed by a step in those periods, and vos_chop (2D - 1)
changed from period to period. The testbench
``tests/cases/records_phase_steps_tb.sv`` counts the model steps of each phase
in every period. With those values at 1 MHz it found ph1 at 493 to 495 steps,
ph2 at 493 to 494 and 49 of 200 periods unequal.

The model now counts whole steps, as described under Phase lengths. The same
testbench, compiled by Icarus Verilog with the trial values at 1 MHz and 1 ns
as in test_model_phases_hold_equal_steps, finds 1000 steps a period, ph1 and
ph2 at 494 steps in every one of the 200 periods and no period unequal.

Records with the loop enabled
-----------------------------

``make spectrum-loop`` runs the spectrum target with the ripple-reduction loop
enabled (``--loop 1``) and draws doc/spectrum_loop.png. ``make
ripple-settling`` runs the model with the loop enabled from the clock's start
for 400 us, and gives the peak-to-peak of every period, the final ripple (mean
of the last ten periods) and the settling time into 0.1 mVpp of it, with
doc/ripple_settling.png. Both read the same parameter file as the other
records.

The comparison of the model with the transistors at rrl high is not met (see
the Behavioural model chapter, section Comparison with the transistors), so
these two records are not matched to the transistors. They were made on a
parameter file from the model bench's rrl-low run at tt, mismatch sample 1,
with every cell from its schematic
(``signoff sim signoff/chopamp.toml model --corner tt --schematic --samples 2 -j 2``),
sha256 ``941a84d7aa02b30976e4ab5fba8bb4cb26a6fe977164da8f80a04da6b2668454``.
Its vos_chop is -90.6 uV, a fifth of the sample of the parameter table above.

.. list-table::
   :header-rows: 1

   * - Figure (model, loop enabled)
     - Value
   * - ripple in the first period
     - 2.00 mVpp
   * - final ripple
     - 0.485 mVpp
   * - settled into 0.1 mVpp of it
     - 8 us
   * - input-referred offset
     - 17.04 uV
   * - 250 kHz and 500 kHz
     - -83.62 and -83.88 dBV
   * - 750 kHz and 1000 kHz
     - -96.23 and -89.75 dBV

With the loop the fundamental falls to the level of the second harmonic, and
what is left is the step that each o1 packet puts on the output. The
spectrum passes its step-halving check, with the largest move, 0.0017 mVpp of
ripple, within its bound of 0.0049 mVpp. The old figures of this page, the
spectrum and the offset against chop frequency, were not made again on this
file.

Every record on this page predates the drawing of every block and the two
model terms that it brought (the cp packets at the loop's edges and fb's
capacitance during the gap, in the Behavioural model chapter). None was made
again on the extracted blocks. A parameter file written before those terms
lacks q_cp_ph1, q_cp_ph2 and cn_gap, and ``tools/records.py`` refuses it, so
``make model-params`` must be run again before any record target.

.. figure:: spectrum_loop.png

   Output spectrum with the ripple-reduction loop enabled, bridge at balance
   (``make spectrum-loop``, model, schematic tt sample 1, not matched to the
   transistors).

.. figure:: ripple_settling.png

   Peak-to-peak output of each period after the clock starts, loop enabled
   (``make ripple-settling``, model, schematic tt sample 1, not matched to the
   transistors).

Not run
-------

The records were made for the one tt sample only, with no noise in the model.
They have not been compared with transistor-level records of the same length,
and no other corner or sample was recorded.
