Behavioural model
=================

``model/chopamp.sv`` holds chopamp_model, a real-number model of the
closed-loop amplifier about its operating point. Voltages are taken from ref,
the bridge's common mode. The model advances by a fixed step dt, with forward
Euler for the amplifier and exact exponential settling over each step for the
inp and fb nodes. ``model/chopamp_tb.sv`` drives it from a DC bridge signal and
writes the record ``time vo vi`` that benches/chopped.py reads. Every parameter
is a required plusarg, and the model stops when one is missing.

Equations
---------

The clock counts whole steps. A chop period T = 1/fchop is N = round(T/dt)
steps long, and the model stops when T is not a whole number of steps. With k
the step number modulo N, ph1 is asserted for round(tgap/dt) <= k <
round(duty T/dt) and ph2 for k >= round(duty T/dt) + round(tgap/dt), so every
period has phases of the same length and the duty has a resolution of one step.
The chopper sign c is +1 in ph1, -1 in ph2 and 0 in the gaps.

.. list-table::
   :header-rows: 1

   * - Node
     - Equation
   * - inp (vp)
     - settles to vsig with tau = rs cp, and steps by q_inp_ph1/cp or q_inp_ph2/cp when the phase is asserted
   * - fb (vn)
     - settles to vout rg/(rf + rg) with tau = (rf || rg) cn, and steps by q_fb_ph1/cn or q_fb_ph2/cn
   * - pair gates (vg)
     - vg = c (vp - vn), held in the gaps, with vp and vn the means over the step
   * - pair current (ip)
     - dip/dt = 2 pi p1_hz (gm1 (vg + vos_chop) - ip)
   * - demodulator (io1)
     - io1 = -(c ip + gm1 vos_fixed)
   * - o1 (v1)
     - c1 dv1/dt = io1 - (gm1/a1) v1 - ic, with ic = (v1 - vcc - vout)/rz
   * - across cc (vcc)
     - cc dvcc/dt = ic
   * - out (vout)
     - cl dvout/dt = -gm6 v1 - (gm6/a2) vout + ic - (vout - vn)/rf

The loop settles to vout = G (vsig + vos_chop + vos_fixed) in ph1 and to
vout = G (vsig - vos_chop + vos_fixed) in ph2, with G = (rf + rg)/rg. Chopping
removes vos_chop from the mean and leaves the triangular ripple of about
gm1 vos_chop T/(2 cc) at the output. vg is the difference of the gate driven
from inp less the gate driven from fb, which is g2 - g1 of chop_stage.

Parameters
----------

The ``model`` bench (benches/model.py) measures every parameter on the netlist
of one corner and mismatch sample. chop_stage is extracted and its devices are
renumbered, so every figure comes from node voltages of labelled nets, from
ac ratios and from test currents, never from device parameters.

.. list-table::
   :header-rows: 1

   * - Name
     - Meaning
     - Unit
     - Measurement
   * - fchop
     - chop frequency
     - Hz
     - the bench's clock, 250 kHz
   * - duty, tgap
     - end of ph1 as a share of the period, and the gap before each phase
     - 1, s
     - ph1 and ph2 high times at vdd/2 in the chopped transient, tgap = (T - t1 - t2)/2 and duty = (t1 + tgap)/T
   * - rs
     - source resistance of the bridge
     - Ohm
     - the bench's resistor, 1 kOhm
   * - cp
     - capacitance at inp
     - F
     - Im of the input admittance at 10 MHz, from v(inp)/v(sig) behind rs
   * - rf, rg
     - feedback network
     - Ohm
     - ac at 10 Hz, from the current of rg through a 0 V source in ref and the voltages across rf and rg
   * - cn
     - capacitance at fb
     - F
     - Im of the fb admittance at 10 MHz, test current into fb, less rf and rg
   * - gm1, a1, c1
     - first-stage transconductance, its gain into the load at o1, capacitance at o1
     - S, 1, F
     - two ac runs (vsig and a test current into o1) solved for gm and the o1 admittance, gm1 and a1 at 100 Hz, c1 at 1 MHz
   * - p1_hz
     - pole of the first stage's current
     - Hz
     - phase of the same gm at 1 MHz, taken as one pole
   * - vos_chop, vos_fixed
     - input offset that chopping reverses, and the part it does not reach
     - V
     - outputs V1, V2 with the clock held in ph1 and in ph2, each divided by its own closed-loop gain at 10 Hz, half their difference and half their sum
   * - cc, rz
     - Miller capacitor and nulling resistor
     - F, Ohm
     - test current into cx at 1 MHz, split between cc to o1 and rz to out
   * - gm6, a2, cl
     - second-stage transconductance, its gain, load at out
     - S, 1, F
     - two ac runs (vsig and a test current into out) solved for gm6 and the out admittance, gm6 and a2 at 100 Hz, cl at 1 MHz
   * - q_inp_ph1, q_inp_ph2
     - charge into inp when the phase is asserted
     - C
     - current of rs integrated from 30 ns before the phase's edge at vdd/2 to 200 ns after it, less the mean current of 200 ns either side, mean over the ten edges of the window
   * - q_fb_ph1, q_fb_ph2
     - charge into fb when the phase is asserted
     - C
     - as for inp, with the current from fb into rf and rg
   * - dt
     - model step
     - s
     - 0.5 ns

The window from 30 ns before the edge holds the opening of the other phase's
switches, so each packet is the net charge of one gap.

Measurement
-----------

One ngspice run holds every simulation of a sample, on one chopamp instance,
so that the sample keeps its mismatch. The deck is the offset bench's, with a
0 V source in ref, a DC source in series with the clock that holds it high for
ph1, and test current sources at o1, out, fb and cx that are off except in
their own ac run. It runs, in order:

#. ph1 held: operating point, then five ac runs (vsig and the four test currents) from 10 Hz to 10 MHz
#. ph2 held: the same
#. the chopped transient of the offset bench (tran 10n 120u 0 20n, reltol 1e-4)

The small-signal parameters are the mean of the two phases. The model then runs
over the same 120 us with vin = 0, and both records are reduced by the offset
functions of benches/chopped.py over the ten periods ending at 120 us, with the
closed-loop gain of the clock held low, as in the offset bench. The bench
prints ``ripple_err_pct = 100 |model - transistors| / transistors`` of the
ripple, both ripples and offsets, and the parameters with their units in their
names, and it writes the plusargs to model_params.txt in its run folder.
``make model-params`` copies those of the first tt sample to
build/model/params_tt.txt for the long records.

One bench run takes about 35 s for each sample: 30 s of ngspice (23 s of it the
chopped transient, alone on one core) and 4 s of the model at 0.5 ns steps,
with under a second for iverilog.

Comparison with the transistors
-------------------------------

The model_ripple row was run with
``signoff sim signoff/chopamp.toml model --corner tt --out build/model-sim -j 2``
(``make model-params``), on the model that counts whole steps. The transistor
figures come from chop_stage's extracted layout with the other cells'
schematics. The model figures come from the model on the parameters of the
same sample.

.. list-table::
   :header-rows: 1

   * - Sample
     - Ripple, model (mVpp)
     - Ripple, extracted layout (mVpp)
     - Error (%)
     - Offset, model (uV)
     - Offset, extracted layout (uV)
     - gm1 (uS)
     - vos_chop (uV)
   * - tt sample 1
     - 8.47
     - 9.27
     - 8.57
     - 6.40
     - 13.67
     - 163.8
     - 453.9
   * - tt sample 2
     - 14.73
     - 15.41
     - 4.45
     - 3.28
     - 10.01
     - 162.9
     - 796.3

The bench's transient is the offset bench's on the same sample. On a copy of
the project, ``signoff sim signoff/chopamp.toml offset --corner tt --samples 2 -j 2``
gave 9.267 and 15.416 mVpp and 13.70 and 10.02 uV for the ripple row's two
samples, with the same closed-loop gains, against 9.268 and 15.414 mVpp and
13.67 and 10.01 uV here.

Both samples meet the row's 20 %. The model's ripple is low by 0.7 to 0.8 mVpp
in both. The transistors' output carries a spike of about 0.4 mV at each
closing edge, coupled through cc from o1, where the demodulator's own charge
moves o1 by -0.8 mV at the opening and by up to +2 mV at the closing. The model
has charge packets at inp and fb only, so the spike is missing from its
peak-to-peak. The model's offset is not part of the row, and it is 6.7 to 7.3
uV below the transistors' in the two samples.

The model figures of this table were made again after the model's clock was
changed to count whole steps. Against the run before the change, the ripples
and errors are the same to the digits shown except the error of sample 2
(4.46 % before), and the model's offset of sample 1 moved from 6.45 to
6.40 uV. The model's phase lengths at 250 kHz are given in the Model records
chapter, section Phase lengths.

Planted fault
-------------

tests/faults/bias_wide_drain.patch puts the drain of xwide4, the fourth unit of
the bias multiplier, on vbn in place of vp. The runs below were made on a copy
of the project with ``make gds`` and the patch applied by ``patch -p1``.
Bandwidths come from ``signoff sim signoff/chopamp.toml ac -j 2``, the model
figures from the model bench at tt as above
(``signoff sim signoff/chopamp.toml model --corner tt -j 2``). The model bench
on the patched copy was run again after the model's clock was changed to count
whole steps, and it gave the figures of the table to the digits shown, with
model offsets of 8.61 and 6.62 uV. The bandwidth and supply current runs were
not repeated, because they do not use the model.

.. list-table::
   :header-rows: 1

   * - Figure
     - Without the patch
     - With the patch
   * - bandwidth at tt, ss, ff (kHz)
     - 15.31, 12.32, 19.58
     - 5.39, 3.45, 10.87
   * - supply current at tt, no mismatch (uA)
     - 63.7
     - 19.1
   * - gm1, samples 1 and 2 (uS)
     - 163.8, 162.9
     - 60.2, 59.2
   * - ripple, extracted layout, samples 1 and 2 (mVpp)
     - 9.27, 15.41
     - 3.34, 5.10
   * - ripple, model, samples 1 and 2 (mVpp)
     - 8.47, 14.73
     - 2.83, 4.43
   * - ripple error, samples 1 and 2 (%)
     - 8.57, 4.45
     - 15.2, 13.1

The bandwidth row fails at tt and ss. The model still follows the transistors
within the row's limit, because it is measured on the faulty netlist. Its
error grows as the triangle shrinks with gm1, since the missing spike keeps
about the same size.

A drain left on a net of its own, which leaves three units on vp and none on
vbn, was tried first. It lowered gm1 to 136.4 and 135.1 uS and the bandwidth at
ss only to 10.06 kHz, which the bandwidth row does not catch.
