Behavioural model
=================

``model/chopamp.sv`` holds chopamp_model, a real-number model of the
closed-loop amplifier about its operating point, with its ripple-reduction
loop. Voltages are taken from ref,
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
     - dip/dt = 2 pi p1_hz (gm1 (vg + vos_chop) - gm4 vcp - ip)
   * - demodulator (io1)
     - io1 = -(c ip + gm1 vos_fixed)
   * - o1 (v1)
     - c1 dv1/dt = io1 - (gm1/a1) v1 - ic, with ic = (v1 - vcc - vout)/rz, and steps by q_o1_ph1/c1 or q_o1_ph2/c1 when the phase is asserted
   * - across cc (vcc)
     - cc dvcc/dt = ic
   * - fb's excursion (vk)
     - settles to 0 with tau = (rf || rg) cn_gap in the gaps and (rf || rg) cn while a phase is asserted, steps by q_fb_open_ph1/cn_gap when ph2 opens and by (q_fb_ph1 - q_fb_open_ph1)/cn when ph1 is asserted, and the same for ph2
   * - out (vout)
     - cl dvout/dt = -gm6 v1 - (gm6/a2) vout + ic - (vout - vn)/rf + c8 dvk/dt - gm8 vk
   * - gm3's gate (vga)
     - k_s (vout - vout at the end of ph2) in ph1, k_s (vout - vout at the end of ph1) in ph2, held in the gaps
   * - gm3's mirror (vmirror)
     - settles to c vga with tau = 1/(2 pi p3_hz) while a phase is asserted, held in the gaps
   * - cp (vcp)
     - cint dvcp/dt = c (gm3_share gm3 vga + i3_chop) + c^2 (1 - gm3_share) gm3 vmirror + i3_fixed, with vcp, vga and vmirror held at 0 while loop is 0 and until tgap + t_release, and steps by q_cp_ph1/cint or q_cp_ph2/cint when the phase is asserted

The loop settles to vout = G (vsig + vos_chop + vos_fixed) in ph1 and to
vout = G (vsig - vos_chop + vos_fixed) in ph2, with G = (rf + rg)/rg. Chopping
removes vos_chop from the mean and leaves the triangular ripple of about
gm1 vos_chop T/(2 cc) at the output. vg is the difference of the gate driven
from inp less the gate driven from fb, which is g2 - g1 of chop_stage.

With loop at 1 the ripple-reduction loop integrates the ripple. In ph1 the
sampler gives gm3 the rise of out since the end of ph2, in ph2 the rise since
the end of ph1, and gm3's demodulated current moves cp. The correction pair
takes gm4 vcp from ip, so cp settles where gm4 vcp = gm1 vos_chop and the
triangle disappears. vcp is cp - cn, and cn is ref. The model's clock never
stops, so its clock-loss detector is reduced to the release of cp after the
clock's first edge. With loop at 0 cp stays at cn, as rrl low holds it.

gm3's output side drives cp at once, while its diode side reaches cp only
through the mirror's gate, whose pole is well below the chop frequency. The
demodulator swaps the two sides with the phase, so the diode side carries c
vga in both phases and vmirror is that signal behind the pole.

gm3's own offset and its mirror's reach cp as a current that the demodulator
reverses with the phase, i3_chop, and a small rest that it does not, i3_fixed.
i3_chop leaves a triangle on cp at the chop frequency, and gm4 turns it into a
triangular current at o1 that cc integrates into an arc over each phase. With
the chopped triangle cancelled, that arc is most of the ripple at rrl high.

Most of fb's packet arrives as the other phase opens, about -55 fC, and
nearly all of it returns as the phase closes. The pair's gates are held in
the gap, so vn keeps only the net packet at the closing edge. The sink
cascode of the second stage has its gates on fb, though, and fb's excursion
reaches out through it as a spike about 2 ns wide. vk carries that excursion
for the coupling alone, so the pair and the offset see the same packets as
before. In the gap the input switches on fb are all open, and the packet
lands on fb without the gate of the pair. fb then has cn_gap, 1.34 pF on the
extracted tt samples against the 2.41 pF of cn with a phase held, and falls by
33 mV where q_fb_open_ph1/cn gives 22 mV. vk therefore steps and decays on
cn_gap while both phases are open.

Each edge of gm3's demodulator moves da and db between g3 and cp, and each
edge of the sampler moves ga between x1 and x2. The charge on the
capacitance of these nets reaches cp as a step at every edge, of the same sign
at both edges. The model's cp takes that step as q_cp_ph1 and q_cp_ph2.
Without it the model's loop holds a mean of gm3 vga that the transistors'
loop does not need, and the arc at out comes out too shallow.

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
   * - q_o1_ph1, q_o1_ph2
     - charge into o1 when the phase is asserted that the model's pair does not carry
     - C
     - current into o1 (c1 dv(o1)/dt, (gm1/a1) v(o1) and the current of rz) integrated over the same window, less a steady current that reverses at the gap (see below), less the pair's answer to the edge's input packets, -gm1 (q_inp rs - q_fb (rf || rg))
   * - loop
     - ripple-reduction loop enabled (1) or held in reset (0)
     - 1
     - rrl of the bench's chopped transient
   * - k_s
     - attenuation of the sampler from out to gm3's gate
     - 1
     - slope of v(ga) against v(out) over the middle of each phase, from the fourth of the phase to its last eighth, in a second transient with rrl high, over the phases from 12 to 28 us
   * - gm3, cint
     - gm3 into cp, capacitance at cp
     - S, F
     - two ac runs (test currents into ga and into cp, both clamped by the reset) solved for gm3 and the cp admittance, gm3 at 100 Hz with the phase's sign, cint at 1 MHz
   * - gm3_share, p3_hz
     - share of gm3 that reaches cp without the mirror's pole, and that pole
     - 1, Hz
     - gm3 of the same two ac runs at 100 Hz, 10 kHz and 1 MHz, fitted to gm3 (gm3_share + (1 - gm3_share)/(1 + j f/p3_hz)), the two parts from the real parts at 100 Hz and 1 MHz and the pole from the phase of the slow part at 10 kHz, refined in turn
   * - gm4
     - correction pair
     - S
     - ac run with the test current into cp: the current into o1 less that of gm1 from the gates, over v(cp) - v(ref) at 100 Hz, with the phase's sign
   * - t_release
     - release of cp after the clock's first edge
     - s
     - from the first rise of ph1 to the fall of rst at vdd/2 in the second transient
   * - q_fb_open_ph1, q_fb_open_ph2
     - charge into fb as the other phase opens, before the phase is asserted
     - C
     - current from fb into rf and rg integrated from 30 ns before the other phase's fall at vdd/2 to the phase's edge, less the mean current of the 200 ns before, plus cn times the change of v(fb) over the same span, mean over the ten edges of the window
   * - c8, gm8
     - coupling of fb's excursion to out
     - F, S
     - least squares over every edge's span from 3 ns before the gap to 30 ns after the edge, of the current into out that the model's second stage, rz and rf do not carry (cl dv(out)/dt + gm6 v(o1) + (gm6/a2) v(out) less the current of rz, plus that of rf) against dv(fb)/dt and the change of v(fb) from the span's start, with a constant for each span
   * - i3_chop, i3_fixed
     - current into cp that gm3's input does not account for, the part that reverses with the phase and the rest
     - A
     - over the middles of the phases from 60 to 88 us of the second transient, after the loop has settled, cint times the slope of v(cp) less gm3's current as in the model's cp equation, with vmirror from the record's v(ga) - v(ref) behind p3_hz, half the difference and half the sum of the ph1 and ph2 means
   * - cn_gap
     - capacitance at fb while both phases are open
     - F
     - least squares over every gap of the window, from 0.5 ns after fb's peak to 1 ns before the edge, of the current from fb into rf and rg less the mean current of the 200 ns before the gap, against -dv(fb)/dt
   * - q_cp_ph1, q_cp_ph2
     - charge into cp when the phase is asserted
     - C
     - cint times the step of v(cp) at the phase's edge, between a line fitted from 400 to 20 ns before the other phase's fall and one fitted from 150 to 600 ns after the edge, mean over the edges from 60 to 88 us of the second transient
   * - dt
     - model step
     - s
     - 0.5 ns, see the comparison at rrl high for how the spike depends on it

The window from 30 ns before the edge holds the opening of the other phase's
switches, so each packet is the net charge of one gap.

The current into o1 reverses with the phase, so the flanks' mean would take
about 170 ns of it for charge. For o1 the earlier flank's current is taken to
hold until the other phase falls, the later flank's from the edge, and their
mean in the gap. What is left holds the demodulator's own charge and also the
pair's answer to the charge that the input switches leave on the gates. That
part reaches neither rs nor the feedback network, so the input packets do not
carry it. On tt sample 1 the gates see 42 and -37 V ps of area after the ph1
and ph2 edges, against 12 V ps that the model's input packets give.

Measurement
-----------

One ngspice run holds every simulation of a sample, on one chopamp instance,
so that the sample keeps its mismatch. The deck is the offset bench's, with a
0 V source in ref, a DC source in series with the clock that holds it high for
ph1, rrl driven through 1 kOhm, and test current sources at o1, out, fb, cx,
cp and ga that are off except in their own ac run. rrl is high when
SIGNOFF_LOOP is 1, which signoff sets for a row with ``at = {loop = 1}``, and
low when SIGNOFF_LOOP is 0 or not set. Any other value stops the bench. The
deck runs with one thread and without KLU, which slowed its chopped transient
about fifteen times, and it runs, in order:

#. ph1 held: operating point, then seven ac runs (vsig and the six test currents) from 10 Hz to 10 MHz
#. ph2 held: the same
#. the chopped transient of the offset bench (tran 10n 120u 0 20n, reltol 1e-4)
#. rrl high, a second transient of 88 us for the sampler, the release and gm3's offset

The held clock leaves the loop in reset, so cp and ga sit at cn through the
reset switches in the ac runs. The test currents into them see those switches,
and the two-excitation solution takes them into the node admittance.

The small-signal parameters are the mean of the two phases, with gm3 and gm4
taken with the sign of their phase. The model then runs over the same 120 us
with vin = 0 and the loop as in the transient, and both records are reduced by
the offset functions of benches/chopped.py over the ten periods ending at
120 us, with the closed-loop gain of the clock held low, as in the offset
bench. The bench prints ``ripple_err_pct = 100 |model - transistors| /
transistors`` of the ripple and ``fundamental_err_pct``, the same error of the
250 kHz component's amplitude over the same window. ``fundamental_phase_deg``
is the model's component's phase less the transistors', each taken from a
rising edge of its own ph1, so an inverted ripple reads 180 degrees. It also
prints both ripples, components and offsets, and the parameters with their
units in their names, and it writes the plusargs to model_params.txt in its
run folder.
``make model-params`` copies those of the first tt sample to
build/model/params_tt.txt for the long records.

One sample, with both transients, takes about a minute and a half on one core; the
model, its compilation and the reduction take 5 s of it. The deck runs
without KLU, which slowed its chopped transient from about 20 s to over five
minutes.

Comparison with the transistors
-------------------------------

The figures below were run with
``signoff sim signoff/chopamp.toml model --corner tt --schematic --samples 2 -j 2``
for rrl low and with ``--at loop=1`` added for rrl high, while chop_stage's
layout is redrawn for the correction pair. The transistor figures therefore
come from the schematics of every cell, chop_stage included, and the model
figures from the model on the parameters of the same sample and run.
At the time of these runs signoff/chopamp.toml held only the model_ripple row
(no ``at``, so rrl low), so the rrl-high figures were the bench's printout.
It now also holds model_ripple_rrl, the same figure at ``loop = 1``.

.. list-table:: rrl low
   :header-rows: 1

   * - Sample
     - Ripple, model (mVpp)
     - Ripple, schematic (mVpp)
     - Error (%)
     - 250 kHz, model (mV)
     - 250 kHz, schematic (mV)
     - Error (%)
     - Offset, model (uV)
     - Offset, schematic (uV)
     - vos_chop (uV)
   * - tt sample 1
     - 2.00
     - 2.49
     - 19.9
     - 0.7087
     - 0.7083
     - 0.06
     - 18.52
     - 17.31
     - -90.6
   * - tt sample 2
     - 10.46
     - 10.96
     - 4.56
     - 4.193
     - 4.195
     - 0.04
     - 13.53
     - 13.38
     - -541.9

Both samples meet the row's 20 %, sample 1 by 0.1 %. The 250 kHz component
agrees within 0.06 %, and its phase within 0.12 degrees, so the triangle
itself is modelled. The peak-to-peak error is the spike of about 0.5 mV at
each closing edge, which the transistors' output carries and the model does
not, because the model puts each packet in at one step. Sample 1 has the
smaller vos_chop of the two, and its triangle of 1.7 mVpp is no larger than
the spike. A sample with a still smaller vos_chop would fail the row on the
spike alone, although the model's 250 kHz component would agree.

The first run at rrl high stopped both samples at signoff's limit of 30
minutes for a command bench, in the chopped transient. The cause was the KLU
option of the deck, which the bench no longer sets. The attempts below bring
the rrl-high comparison within the row's 20 %. The model itself, on the
parameters of tt sample 1 at rrl low (the loop's parameters are measured in
that run as well), settles with the loop from 2.00 to 0.49 mVpp within 8 us
(``make ripple-settling``, model only).

.. list-table:: Attempts at rrl high
   :header-rows: 1

   * - Attempt
     - Change
     - Figure
   * - 1
     - model with sampler, gm3, cint, gm4 and release as above, bench run with ``--at loop=1``, both samples
     - none, both samples stopped at 30 minutes in the chopped transient
   * - 2
     - gm3's offset current into cp, i3_chop and i3_fixed, measured in the second transient
     - ripple error 23.4 and 37.1 % at rrl high, 7.78 and 5.08 % at rrl low
   * - 3
     - as 2, with fb's packet split at the opening of the gap and its excursion coupled to out through c8 and gm8, measured in the chopped transient
     - ripple error 8.06 and 16.9 % at rrl high, 0.12 and 0.24 % at rrl low
   * - 4
     - as 3, on the gm3 mirror of w 64 l 16 and its follower of w 128 l 16
     - ripple error 215 and 254 % at rrl high, 0.42 and 0.53 % at rrl low
   * - 5
     - as 4, with the second transient 88 us long and gm3's offset taken from 60 us on, after the loop has settled
     - ripple error 9.32 and 20.3 % at rrl high, 0.42 and 0.53 % at rrl low
   * - 6
     - as 5, with the diode side of gm3 behind the mirror's pole, gm3_share and p3_hz, measured from the test current into ga
     - ripple error 11.7 and 19.8 % at rrl high, 0.42 and 0.53 % at rrl low
   * - 7
     - as 6, every block extracted, with the step of cp at each edge, q_cp_ph1 and q_cp_ph2, measured in the second transient
     - ripple error 19.5 and 20.4 % at rrl high, 8.47 and 1.69 % at rrl low
   * - 8
     - as 7, with fb's excursion on cn_gap while both phases are open, measured in the chopped transient
     - ripple error 7.45 and 8.80 % at rrl high, 2.11 and 0.20 % at rrl low

After attempt 6 gm3's tail was made half as wide again. On that circuit the
sign-off run of commit 29d7c66 in ``.ci/run`` on a clean clone gave ripple
errors of 17.6 and 16.2 % at rrl high (model_ripple_rrl) and 1.17 and 0.78 %
at rrl low (model_ripple), for samples 1 and 2, chop_stage extracted.

Attempts 7 and 8 were made with every block extracted, as
signoff/chopamp.toml now simulates them. On the model of attempt 6,
``signoff sim signoff/chopamp.toml model --corner tt --at loop=1 --samples 2
-j 2 --out /tmp/model-run`` gave ripple errors of 27.6 and 32.4 % at rrl high,
0.952 and 0.913 mVpp from the model against 1.315 and 1.351 mVpp from the
transistors, and the 250 kHz component was 24 and 43 % short. The same
command with ``--at loop=0`` and ``--out /tmp/model-run0`` gave 8.47 and
1.69 % at rrl low. Reduced from the saved records with 15 ns before and 30 ns
after every edge left out, as a mean over the ten periods of the window, the
arc at out at rrl high spanned 0.600 and 0.426 mV in the model against 0.749
and 0.579 mV in the transistors, while at rrl low the two agreed within 2 %.

The transistors' cp steps by -0.023 and -0.049 mV at the ph1 and ph2 edges on
sample 1, and by -0.053 and -0.046 mV on sample 2, where the model's cp had no
step. Attempt 7 gives the model these steps, -0.15 and -0.32 fC on sample 1 and
-0.34 and -0.30 fC on sample 2 with cint of 6.58 and 6.56 pF. Its arcs span
0.701 and 0.561 mV, and the 250 kHz component comes within 1.6 and 8.2 %. Its
run, with ``--out /tmp/model-run-a7``, gave 19.5 and 20.4 % at rrl high, so
sample 2 still missed the row. Its rrl-low figures come from the model of
attempt 7 on the saved records of /tmp/model-run0, since cp is held there.

What was left was the spike as the gap opens, -0.52 mV in the transistors'
output on sample 1 against -0.29 mV in the model, at both levels of rrl. It
is a larger share of the 1.3 mVpp at rrl high than of the 2.5 and 10 mVpp at
rrl low. Attempt 8 measured cn_gap at 1.341 and 1.342 pF at rrl high, and at
1.412 and 1.409 pF in the rrl-low run. Its run, ``signoff sim
signoff/chopamp.toml model --corner tt --at loop=0,1 --samples 2 -j 2 --out
/tmp/model-run-a8``, gave 1.217 and 1.232 mVpp from the model against the same
transistor figures at rrl high, errors of 7.45 and 8.80 %, and 2.11 and 0.20
% at rrl low. The 250 kHz component at rrl high is within 1.6 and 8.2 %, and
its phase within 2.6 degrees.

The model's loop still settles with less overshoot than the transistors'.
Taken as means over whole periods of the chopped transient of sample 2 at rrl
high, the transistors' cp passes its final -6.08 mV by 1.4 mV, and the model
of attempt 8 passes its final -5.83 mV by 0.4 mV. Both have settled within
0.1 mV by 60 us, before the row's window.

Without KLU the whole run of both samples at both levels of rrl takes about
two minutes with ``-j 2``, and about three with the second transient of
88 us. The runs of this table from attempt 2 on were made
with ``signoff sim signoff/chopamp.toml model --corner tt --samples 2 --at
loop=0,1 -j 2 --out build/model-sim``, so the transistor figures come from
chop_stage's extracted layout and the schematics of the other cells. With the
model of attempt 1 that run gave, for samples 1 and 2 at rrl high, 0.466 and
0.322 mVpp from the model against 1.773 and 1.428 mVpp from the transistors,
errors of 73.7 and 77.5 %. At rrl low it gave 7.67 and 9.97 mVpp against 8.32
and 10.50 mVpp, errors of 7.78 and 5.08 %.

The transistors' output at rrl high rises and falls in an arc over each phase,
about 1.1 mV deep on sample 1, and cp carries a triangle of 4.4 mVpp at the
chop frequency, where the model's cp and output were nearly flat. Attempt 2
gives the model gm3's offset current. It measured i3_chop at 5.75 and 2.72 nA
and i3_fixed at 0.12 and -0.22 nA. The model's ripple at rrl high rose to 1.358
and 0.898 mVpp against the same 1.773 and 1.428 mVpp. Outside the first
150 ns after each edge, the model's arc then follows the transistors'. The
rrl-low figures did not change, since cp is held there. What remains at rrl high is a narrow spike at
the opening of each phase's switches, about 0.5 mV deep and 2 ns wide, which
sets the transistors' negative peak and which the model lacks.

That spike follows fb, which falls by about 33 mV as the other phase's
switches open and recovers within a few ns, and not o1, whose step of about
0.9 mV could not move out by 0.5 mV through cc, rz or m6. The sink cascode's
gates sit on fb, and the current into out that the second stage, rz and rf
do not carry follows 0.2 pF times dv(fb)/dt less 56 uS times fb's change,
with r squared near 0.9. Attempt 3 models that path. It measured
q_fb_open_ph1 and q_fb_open_ph2 at -55.3 and -54.8 fC on sample 1 and -56.3
and -50.0 fC on sample 2 at rrl high, c8 at 200.2 and 202.7 fF and gm8 at
56.8 and 54.8 uS. At rrl high the model gave 1.631 and 1.187 mVpp against the
same 1.773 and 1.428 mVpp, so both samples meet the model_ripple_rrl row's
20 %. At rrl low it gave 8.31 and 10.48 mVpp against 8.32 and 10.50 mVpp,
errors of 0.12 and 0.24 %, since the same spike set the peak there. The 250
kHz component at rrl high is still off by 51 and 17 %, and the offsets at rrl
high by -3.4 and -0.4 uV.

The spike is a few model steps wide, and the model's figure depends on the
step. On the records of attempt 3, a step and record step of 1, 0.5 and
0.25 ns gave errors of 13.1, 8.06 and 4.80 % on sample 1 at rrl high and
23.4, 16.9 and 12.7 % on sample 2. At rrl low they gave 2.69, 0.12 and 1.41 %
and 2.15, 0.24 and 1.03 %. The model puts fb's packet in at one step and its
first step already takes the decay with it, so a longer step cuts the
spike's peak. The bench keeps 0.5 ns.

Attempts 4 and 5 were run with the same command, attempt 5 with ``--out
build/model-sim-a1``, on chop_stage's extracted layout. The larger mirror was
made because its mismatch turned into offset through cp. In attempt 4 the
transistors' ripple at rrl high fell to 0.880 and 0.909 mVpp, and the model
gave 2.770 and 3.219 mVpp. The model kept a triangle of 0.85 and 1.03 mV at
250 kHz where the transistors have 0.045 and 0.043 mV. The cause was
i3_fixed, measured at 1.28 and 1.68 nA. With k_s 0.92 and gm3 1.38 uS the
model's loop can only hold that current with a residual triangle on ga.

The mirror's gate g3 now carries two gates of 1024 um2 against the diode's
conductance near 2 uS. gm3's test current into ga shows that pole. gm3 is
1.388 uS up to 1 kHz, 1.330 uS at 10 kHz and 0.628 uS at 1 MHz on tt sample
1, so about half of gm3, the diode side's, reaches cp behind a pole near
30 kHz. The capacitance at cp also rises from 2.87 pF below 10 kHz to 6.32 pF
at 1 MHz. The loop of the transistors settles with an overshoot and reaches
its final cp only near 60 us of the chopped transient. The window of 12 to
28 us of attempt 4 fell in that settling, where the lagging mirror gives
about 1.4 nA of the same sign in both phases that the model's gm3 does not. Over the
phases from 60 to 88 us, attempt 5 measured i3_chop at 0.51 and 1.12 nA and
i3_fixed at -0.006 and 0.015 nA. At rrl high the model gave 0.798 and 0.724
mVpp against 0.880 and 0.909 mVpp, and its 250 kHz component 0.047 and 0.026
mV against 0.045 and 0.043 mV. Sample 2 misses the row's 20 % by 0.34 %. The
rrl-low figures did not change, since cp is held there.

Attempt 6, run with ``--out build/model-sim-a2``, gives the model that pole.
It measured gm3_share at 0.452 and 0.451 and p3_hz at 29.5 and 30.0 kHz.
Taking the lagging half out of gm3's answer moved i3_chop to 0.53 and 1.20
nA and left i3_fixed at -0.020 and 0.011 nA. At rrl high the model gave 0.776
and 0.729 mVpp against 0.880 and 0.909 mVpp, so both samples meet the row,
sample 2 by 0.23 %. The ripple of sample 1 moved away by 2.4 %, and the 250 kHz
component of sample 2 is still 37 % short, at 0.027 against 0.043 mV. The
capacitance at cp keeps the single value of 1 MHz, although it falls to less
than half below 10 kHz. The loop's settling after the release, which that part
sets, lies before the window of the comparison.

The loop's parameters of the rrl-low runs were k_s 0.960 and 0.951, gm3
1.208 and 1.204 uS, cint 2.818 and 2.818 pF, gm4 15.21 and 15.33 uS and
t_release 3.83 and 3.67 us, for samples 1 and 2, from the schematic.

Demodulator packet
------------------

The o1 packet closes the offset gap of the earlier model. On tt sample 1 at rrl
low the model's offset was 6.65 uV against 17.31 uV of the transistors
without it. A first definition took from the current into o1 the pair current
of the measured gates, g2 - g1, and gave q_o1 of 0.19 and 2.65 fC. That moved
the model's offset the wrong way, because the pair's answer to the charge left
on the gates was taken out with it, and the model has no other place for that
charge. The definition above takes out only the pair's answer to the input
packets, which the model makes itself, and gives -4.10 and -0.89 fC on
sample 1 and -5.27 and 0.88 fC on sample 2. The model's offsets are then
within 1.2 and 0.15 uV of the transistors'. The model's own check, with
packets alone, gives 2 fchop (q_inp rs - q_fb (rf || rg)) - fchop (q_o1_ph1 +
q_o1_ph2)/gm1 within 3 %.

Earlier comparison
------------------

Before the ripple-reduction loop and the o1 packet, the row was run with
``signoff sim signoff/chopamp.toml model --corner tt --out build/model-sim -j 2``
on chop_stage's extracted layout. The model gave 8.47 and 14.73 mVpp against
9.27 and 15.41 mVpp (errors 8.57 and 4.45 %), and offsets of 6.40 and 3.28 uV
against 13.67 and 10.01 uV, with vos_chop of 453.9 and 796.3 uV. Those
samples passed because their triangles were four to eight times the spike.

Planted fault
-------------

The runs of this section were made before the ripple-reduction loop was
added. tests/faults/bias_wide_drain.patch puts the drain of xwide4, the fourth unit of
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
