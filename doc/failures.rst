Design failures
===============

Each entry gives what failed, the run that showed it, the cause and the fix.

First-stage gain under budget
-----------------------------

The stage bench gave A1 = 37.7 dB at tt with the pair at L = 2 um and the load
fingers at L = 2 um, against the budget of 42 dB. The pair's gm/gds was about
115 at 2.5 uA a finger, lower than the plan assumed, because of the lvt
device's DIBL. The pair and load fingers were made 4 um long (pair W 20 um,
load W 14 um), which gives 42.8 to 44.0 dB over the stage row's points.

Chopper switches too weak at ss
-------------------------------

The switch bench gave 5.3 kOhm at ss, -40 C, 1.6 V and vcm 0.90 V for a gate
of W 12 um, L 1 um. The NMOS half has only about 0.15 V of overdrive there and
the PMOS half barely conducts. The switches were widened to W 40 um, which
gives 1.6 kOhm.

White noise over the limit
--------------------------

The noise bench gave 39 nV/rtHz at 250 kHz at tt, rising with frequency. The
rise came from flicker noise of the bias on vbn, which modulates the
second-stage sink. It reaches the input divided by the first stage's gain at
250 kHz, which Cc makes small. The tail current was doubled to 20 uA (gm1 near
170 uS) and the second-stage device was cut to eight load fingers so that the
stage keeps 40 uA. With the feedback tap at 1 kOhm (below) the bench gives
24 to 26 nV/rtHz over the corners.

Systematic offset from charge injection
---------------------------------------

The offset bench gave -90.6 uV without mismatch at tt, against -38 uV with the
clock held. Setting the bench's source resistance to 1.98 kOhm moved it to
-48.8 uV, which showed that the input chopper's injected charge flows as a net
current through the unequal source resistances of inp (1 kOhm bridge) and inn
(about 2 kOhm of feedback tap). Widening the PMOS halves reduced the error but
depended on supply and common mode. The feedback network was rebuilt so that
fb sees 0.99 kOhm (Rf of two strings of 99 units, Rg of two units in
parallel), which gives -31 uV at tt.

Tail and sink at unequal drain voltages
---------------------------------------

The frozen bench gave v(o1) - v(g) = -6 mV at tt with the bias unit at L = 2 um.
The tail's drain sits near 0.36 V and the sink's at the output, near 0.9 V, so
the sink carries a few percent more current per unit and pulls o1 below g.
This error lies after the demodulator and is not chopped. The bias unit was
made 4 um long (W 8 um), which brings it to -3.6 mV, -23 uV at the input.

Stretch rows missed with Cc of 8 pF
-----------------------------------

The first whole sign-off run missed both stretch rows: 33 degrees of
unity-gain phase margin at ff and 97 mVpp of ripple at tt (|mean| + 3 sigma).
Both follow from the unity-gain bandwidth of about 2.5 MHz that the doubled
tail current gave. Cc was raised to 16 pF, which gives 59 degrees and 49 mVpp
and leaves the closed-loop bandwidth at 12.5 kHz at ss.

Noise over the limit again with Cc of 16 pF
-------------------------------------------

With the larger Cc the first stage has half the gain at 250 kHz, and the bias
noise through the sink brought the noise bench to 33.8 nV/rtHz at tt. The sink
gates now take vbn through a 1 MOhm res_high_po and about 6 pF of
nfet_01v8_lvt gate, a pole near 27 kHz, which gives 20 to 22.7 nV/rtHz over
the corners.

Start-up slowed by the sink gate filter
---------------------------------------

The startup bench hung the tail and sink units straight on vbn and so left out
the sink gate filter. Rebuilt to ramp the whole amplifier and read the tail and
sink currents at the vss ports of chop_stage and stage2, it gave a last exit of
the tail current from its 1 % band at 34.7 us (tt), 38.8 us (ss) and 30.7 us
(ff), all at 1.6 V and against 20 us, and the sink current was still leaving
its band at 50.6 to 55.0 us of a 60 us record. The filter's 0.9 MOhm and 9 pF
have a time constant near 8 us, and the sink needs vbs within about 1 mV of its
final value, some six time constants away. The current that charged the filter
also held vbn low, which delayed the tail.

An nfet_01v8_lvt switch now shorts the filter during power-up. A 0.5 pF
capacitor from vdd lifts its gate with the supply ramp, and once vbn runs, a
current of 1/80 of a bias unit drains it, so the switch opens 17 to 40 us after
the ramp starts. Both currents settle in 10.0 to 12.9 us over tt, ss and ff at
-40, 27 and 85 C and at 1.6 and 1.98 V. The switch is off at the operating
point, so the noise bench (20.6 to 23.3 nV/rtHz) and the supply current
(63.7 uA at tt) did not move.

Second-stage device at another drain voltage than the loads
-----------------------------------------------------------

With the sink cascoded, the frozen bench still gave v(o1) - v(g) of -0.47 to
+0.97 mV over the offset row's points (tt and ss, 1.6 V, -40 and 85 C, vcm 0.72
and 0.90 V), largest at vcm 0.72 V and 85 C. The sink and tail currents then
agreed within 0.03 %, so the error came from M6 itself: its drain sits at the
output, near the input common mode, while the loads' drains sit at g, and the
difference divided by the finger's intrinsic gain appears between o1 and g.
The loads and M6 were made 8 um long, which gives -0.39 to +0.36 mV.

Unity-gain phase margin lost with the longer loads
--------------------------------------------------

The loop bench gave 35.0 deg of unity-gain phase margin at ff (43.6 at tt)
once the loads and M6 were 8 um long, against 59.1 deg before, because o1 and
g carry twice the gate area. Rz was raised from about 4.3 to about 9 kOhm
(res_high_po, l = 8 um), which puts the left-half-plane zero near the
unity-gain crossover and gives 54.1 deg at ff and 76.2 deg at ss. A sweep of
Rz's length from 3.4 to 12 um had its best ff margin at 8 um.

Extracted first stage off balance by the finger width
-----------------------------------------------------

The first extracted run of the frozen bench at tt gave v(o1) - v(g) of 0.39 to
0.90 mV, against -0.31 to +0.25 mV on the schematic. The layout draws each
load as two fingers of w 7 um and each pair device as two of w 10 um, while
M6 and the sink cascode in stage2 were single devices of w 14 and 20 um. The
narrower drawn fingers differ in threshold and current density, so M6 no
longer copied the loads. The schematic of chop_stage now lists the drawn
fingers, and M6 and the cascode are sixteen copies of them, which brings the
extracted figure to -0.39 to +0.25 mV.

Chopped offset moved by the simulator's step control
----------------------------------------------------

Two offset runs of one mismatch sample (ss, 1.6 V, 85 C, extracted chop_stage)
that differed only in the record length gave -10.8 and -7.7 uV, and a run to
200 us showed steps of about 4 uV every 20 us after 160 us. With ngspice's
default reltol of 1e-3 the same sample gave -10.8 uV, with reltol 3e-4
-3.0 uV and with the gear method +0.75 uV, while reltol 1e-4, reltol 3e-5, a
5 ns step limit and gear with reltol 3e-4 or 1e-4 all gave -8.81 to -8.91 uV.
The offset bench now runs at reltol 1e-4, which doubles its run time.

Bias fault that the bandwidth row did not catch
-----------------------------------------------

The first form of the planted bias fault put the drain of one of the four
multiplier units on a net of its own, so that the multiplier ran with k = 3.
The ac bench at ss on a patched copy gave a bandwidth of 10.06 kHz, which
still meets the 10 kHz of the row, because the current falls only by about a
quarter. The patch was changed to put that drain on vbn, the net a mistyped vp
lands on, which joins the unit to the reference diode. The bandwidth at ss
then falls to 3.45 kHz and gm1 at tt from 164 to 60 uS.

Model phases of unequal length
------------------------------

A trial of the offset against chop frequency on the model (1 MHz, 1 ns step,
6 ns gap) did not settle: the means of the two halves of its window differed by
0.36 uV at the input. The model found its phases from floor(t/T) and real
compares, so an edge that fell exactly on a step moved by one step in some
periods, ph1 and ph2 then differed in length and the duty error's share of the
chopped offset changed from period to period. A testbench that counts the steps
of each phase found 49 of 200 periods unequal. The model now counts whole steps
of its clock and requires the chop period to be a whole number of steps, and
the same testbench finds every period alike.

Ripple-reduction loop stalled by gm3's demodulator
--------------------------------------------------

The first gm3 was an nmos pair with its pmos mirror on vdd, so the mirror's
diode side sat about 0.45 V above cp. Each demodulator edge moves a drain node
between the two, and its charge reached cp with the same sign at every edge,
about +1.15 mV on 2.5 pF. With 0.3 uA injected at d1 (tt, no mismatch,
schematic) the ripple fell from 52 to 27.7 mVpp and stopped there. The mirror
now sits on a follower node one threshold above cp, so its diode side rests
within a few mV of cp.

gm3's tail out of saturation at ss
----------------------------------

A pmos gm3 pair with its gates at the reference left its tail 0.1 V at ss,
-40 C, 1.6 V and vcm 0.90 V. gm3 fell to 0.34 uS against 1.0 uS at tt, and the
loop gain with it. gm3 is now an nmos pair on a bias copy, which keeps 0.35 V
across its tail there, and the headroom-critical device is only the follower's
current source.

Ripple floor that grew with the correction
------------------------------------------

With the follower's gate on cn, the mirror's diode side stayed at cn while cp
moved by the correction, 45 mV for 0.3 uA at d1. The output conductance of
gm3's devices then gave a current into cp of one sign, and the ripple settled
at 4.9 mVpp with 0.3 uA injected against 2.1 mVpp with none (tt, no mismatch,
schematic). The follower's gate moved to cp, so the mirror follows cp wherever
the loop puts it. The same two runs now settle at 1.4 and 1.0 mVpp.

Follower current against gm3's tail
-----------------------------------

Widening gm3's tail by half raised the ripple floor at tt without mismatch
from 1.1 to 3.3 mVpp. The follower then ran at 0.4 times the mirror's current
density, and the mirror's diode side sat 32 mV from cp. The follower's current
source is now fed from two copies of gm3's own tail, so the two densities stay
equal at every corner.

Loop too slow at ss with a narrow correction pair
-------------------------------------------------

With correction fingers of w 2.4 um the pair took about 0.64 uA of the tail at
ss, -40 C. A 0.3 uA offset current then needed 85 mV between cp and cn, where
the pair's gain had fallen to a fifth, and the ripple was still falling at
110 us, from 5.1 mVpp at 49 us to 2.1 mVpp. Fingers of w 4 um bring the same
case to 1.8 mVpp by 49 us at ss and to 1.4 mVpp by 25 us at ff, and the
correction range grows to about 1.6 uA at tt.

Deck parameter named after the loop's cell
-------------------------------------------

Every held-clock deck stopped with "Undefined parameter [rrl]" once the decks
took a parameter rrl for the loop's enable, the same name as the subcircuit.
The parameter is named loop.

Offset from the mismatch of gm3's mirror
----------------------------------------

With the loop enabled, the offset of single mismatch samples moved by up to
47 uV against the same samples with the loop disabled (tt, 1.8 V, 27 C, 20
samples, extracted chop_stage), and the offset's sigma grew from about 6 to
20 uV. Runs of one sample with each part of gm3 made large in turn showed the
mirror as the cause. Its two halves take the diode side in turn, so their
threshold mismatch moves g3 at every edge, and the charge that moves it reaches
cp with the sign of the phase. That square wave on cp is demodulated by the
first stage into a DC current at o1. Mirror halves of w 64 um and l 16 um,
with the follower scaled alike, brought three such samples to within 4 to
7 uV of their loop-disabled offset.

Loop slowed by the large mirror
-------------------------------

The large mirror halves of gm3 put a time constant of several microseconds on
g3, so only the output half of the pair's current difference reached cp within
a phase, and the loop gain fell. With 0.3 uA injected at d1 (schematic, no
mismatch) the ripple took 76 us after the clock's start to come within 1 mVpp
of its final value at ss, against 60 us. gm3's tail, and the two copies that
feed the follower, were made half as wide again, which brings that case to
44 us at ss, 40 us at tt and 28 us at ff. Doubling them instead raised the
final ripple at ss to 3.1 mVpp and made it ring for several periods at ff.

Sink and cascode columns left apart
-----------------------------------

The first LVS of the drawn stage2 found 19 nets against 11 and the sink and
cascode units split into separate devices. Each sc strip joined one sink drain
to one cascode source, but nothing joined the strips to each other. A met2
track in the gap between the two rows now ties every sc strip.

Bypass strap drawn with its ends reversed
-----------------------------------------

Magic and KLayout both reported met2 enclosure of via1 and via2, and KLayout
the met2 area, at the drain of the release pair in stage2. The met2 strap from
the drain to the byp riser was given its bounds in the wrong order, so it
covered only the riser's via. The strap now runs from the riser to the drain.

Bias resistor split into strips
-------------------------------

With the 24 kOhm resistor drawn as four series strips of 18.125 um, the
bias configuration's bench gave 2.33 uA for one unit at tt on the extracted
netlist against 2.46 uA on the schematic. Each res_high_po carries its own
head resistance (about 300 Ohm at w 1 um) and 0.25 um of extra effective
length, so three more pairs of heads raised the resistor by about 5 %. The
resistor is now one strip of 72.5 um along the bottom of the cell, and the
extracted netlist gives 2.46 uA.

Via at the end of a met2 strap
------------------------------

The met2 strap that brings deg down to the resistor's head ended at the centre
of its via1, so Magic and KLayout reported the via's met2 enclosure. The strap
now ends 0.2 um past the via.

npc short of the start switch's gate contacts
---------------------------------------------

A KLayout run from a clean checkout of c13aa38 found two contacts on the
start switch's gate pad in bias enclosed by npc 0.075 um, under the 0.1 um of
licon.15. The pad's npc was drawn as wide as its 1 um of poly, and the pad
holds three contacts across 0.85 um. signoff's Magic and KLayout decks passed
the cell: Magic ignores the drawn npc, and the kit's KLayout deck checks npc
enclosure only inside areaid:core. The npc of each gate pad now reaches 0.1 um
past its outer contacts, and a test checks that margin on every drawn block.

MIM top plate led out too close to the capacitor
------------------------------------------------

The first full sign-off run of clkgen failed DRC on both MIM capacitors:
Magic's capm.11 (capm to unrelated met3 under 1.34 um) and KLayout's capm.2b
(bottom-plate met3 to other met3 under 1.2 um). The top plate reached its met2
track through a met3 island 0.45 um below the bottom plate. The met4 lead now
leaves the plate on its inner side and lands on an island 1.6 um from the
capm, and both decks pass.

Open top plate in the MIM probe
-------------------------------

The first two-device probe of a 17 x 17 um MIM drawn as two halves failed LVS
with the top plate of one half on a net of its own, and both DRC decks flagged
met4 spacing (met4.2, met4.5b). The met4 tab that carried the top plates to the
label stopped 0.1 um short of the upper half's met4. The tab was drawn to
overlap the half's met4, and the probe then passed DRC and LVS with the two
halves merged into one w 17, l 17 device.

Second riser of a net dropped
-----------------------------

The first drawing of rrl failed LVS with one bottom plate of xcs1 unmatched,
and both decks reported via2 without met2 enclosure (via2.4_a, via2.4a). The
risers were handed to the bands as a mapping from net to position, so x1 and
x2, which each have two risers, kept only the last one and their tracks stopped
short of the first. The bands now take the list of risers itself.

Probes below xdut rewritten by signoff
--------------------------------------

The first signoff run of the rrl loop-gain bench stopped with "no such vector
as v(xdut.xamp_xrrl_rst)". On an extracted cell, signoff takes every x line of
the deck that holds the cell's name as a word for an instance of that cell and
flattens the probe paths below it. The line "xdut inp ref out clk rrl vdd 0
chopamp" holds rrl as a net name, so xdut was taken for an rrl and
v(xdut.xamp.xrrl.rst) was renamed. The bench names its enable node enable.

Loop gain lost to the drawn wiring
----------------------------------

The first extracted run of the loop-gain bench gave 0.254 at ss, 0.370 at tt
and 0.489 at ff, against 0.360, 0.464 and 0.681 for the schematic with the same
bench. With every extracted wire capacitor removed, the extracted devices gave
0.358 at ss, so the drawn devices are not the cause. Removing only the
capacitors among cp, g3, vm, da and db brought ss back to 0.362, and each group
of them (da to db, g3 to da and db, vm to the mirror nets, cp to the mirror
nets) accounts for part of the loss. The channel tracks were spread from a 0.5
to a 0.8 um pitch, which gave 0.267 at ss, 0.375 at tt and 0.505 at ff, with
couplings of 12 to 28 fF left among these nets.

Grounded tracks between the loop nets then cut those couplings to 2 to 17 fF
and left ss at 0.269, because the shields added as much capacitance to ground.
Removing capacitors from a copy of that extracted netlist showed that the loss
follows the total capacitance on da, db and ga, wherever it goes. Each edge of
the demodulator carries the charge on da and db between g3 and cp, and each
edge of the sampler carries the charge on ga between x1 and x2. With every
capacitor on da and db removed ss came back to 0.36.

The block was redrawn around that. Every band is centred on its switch or pair
islands, and da, db and ga drop on their own short risers beside them in place
of long channel tracks and risers at the block's edge. The mirror's da, db, vm
and follower drain strips are contacted over the top 2 um of each finger only.
cp, g3 and vm are kept apart by grounded tracks, and a grounded track lies
above the phase lines. The ramp nets r1 and r2, which move at every phase, cost
tt loop gain wherever they ran beside db or the sample tracks, so the ramp
sources moved right of the switches and their capacitor risers moved away from
db. The logic tracks share channel levels with tracks that they do not
overlap, which made the block smaller than before. x1 and x2 span the same
length beside the phase lines, so ph1b and ph2b now couple alike to both.

The figures below come from ``signoff run signoff/rrl.toml -j 2`` on the
extracted block (the schematic gives 0.360, 0.464 and 0.681). Capacitances are
summed over the extracted netlist.

=================  ================  ================
Figure             Before            After
=================  ================  ================
loop gain, ss      0.267             0.323
loop gain, tt      0.375             0.392
loop gain, ff      0.505             0.568
cp to g3           24.8 fF           1.6 fF
cp to vm           28.3 fF           8.8 fF
g3 to vm           17.2 fF           9.3 fF
g3 to da and db    14.3 and 14.8 fF  7.7 and 6.9 fF
vm to da and db    13.4 and 4.1 fF   0.5 and 0.4 fF
cp to da and db    4.8 and 3.7 fF    6.5 and 4.6 fF
da to db           12.7 fF           0.2 fF
all of da and db   71.9 and 65.7 fF  35.5 and 28.5 fF
all of ga          45.7 fF           27.9 fF
ph1b to x1 and x2  0.26 and 0.38 fF  0.26 and 0.26 fF
ph2b to x1 and x2  0.17 and 0.27 fF  0.17 and 0.17 fF
area               20,663 um2        19,792 um2
=================  ================  ================

Most of what remains at ss lies in the risers of da, db and ga, whose length is
set by the four mirror rows.

Swing sweep falling back to gmin stepping
-----------------------------------------

The first dc sweep of the swing bench took 3 min 22 s at one point: every
sweep point of the whole amplifier failed Newton's iteration from the previous
point and fell back to gmin stepping, with an iteration limit of 50 or 1000
alike. The sweep converged from point to point with ideal phase sources in
place of clkgen, or without rrl, so the default sparse solver's pivoting on
the held clock generator and loop was the cause. With KLU every point
converges directly, and a sweep of 230 points takes about 10 s.

CPU budget missed with every block extracted
--------------------------------------------

The first ``make check`` with every block taken from its extraction used
15,706 s of user plus system CPU, against 11,279 s with schematics for all
blocks but chop_stage and a budget of 12,000 s. One offset run at ss, 1.6 V,
85 C took 31.5 s against 25.5 s. ngspice's own counts put two thirds of it in
loading the devices, and removing fbnet's 790 extracted capacitors from a copy
of the netlist alone saved 5.8 s: the 200 units of 2 kOhm left 196 nodes, each
coupled to its neighbours, to out and to the substrate. fbnet was rebuilt from
72 units of 6 kOhm (two strings of 33 for Rf, six in parallel for Rg, the same
99 and 1 kOhm), which extracts to 164 capacitors and ran the same offset 13 %
faster with the offset 0.1 uV away. The offset bench's step limit went from
80 to 200 ns, which moved three ss samples by under 0.015 uV and saved a
twentieth. The next ``make check`` still used 13,111 s, 30 s for each of the
378 offset runs against 25.9 s before. The offset bench now runs at trtol 12
in place of 7, which moved eleven samples by at most 0.6 uV (trtol 14 moved
two by 2 uV) and took the mean run from 30.0 to 28.2 s, and the crossed-correction
fault moved to rrl's configuration. The clean-clone run of e7d4d7c still used
12,207 s, so the budget stands open in signoff/pending.

Bias faults no longer reaching the circuit
------------------------------------------

With bias drawn, the two planted bias faults still patched only
cells/bias.spice, which the amplifier's runs no longer simulate, so neither
the bandwidth nor the startup row saw them and both fault checks failed. Each
patch now changes the drawing in layout/bias.py and the schematic alike, so
the extracted block carries the fault and still matches its schematic, and the
fault is rebuilt with ``make gds``.

Settling row blind to a loop that runs away
-------------------------------------------

With the correction pair's gates crossed and every block extracted, the loop
ran away to a steady ripple of 58 to 74 mVpp at ss and 171 to 1,909 mVpp at ff,
yet ripple_settling gave 0 us in every sample. The row counts the periods
whose swing exceeds the final swing, and a ripple that grows to its final
value never exceeds it. The own row ripple_corners now holds the ripple in
the same runs at ff to the specification's 60 mVpp. The planted fault moved to
rrl's own configuration, whose loop-gain bench instances the amplifier from
amp.spice: with the pair crossed it gives a loop gain of -0.34 at ss and -2.9
at ff, in three short runs in place of five offset runs.

Gain bench too loose at trtol 20
--------------------------------

trtol 20 on the gain bench moved the gain by at most 0.02 dB at three points
checked against the default 7, but the clean-clone run of a130e43 gave
39.91 dB at ss and vcm 0.9 V, where trtol 7 gives 39.74 dB. The check had
left that point out. The gain bench now runs at trtol 12, which moved ss at
both common modes, ff and one tt sample by at most 0.034 dB.
