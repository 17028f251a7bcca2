# lignin-chop

lignin-chop is a chopper-stabilised two-stage Miller amplifier, delivered as
hard IP for resistive-bridge sensor chips on SKY130. It is non-inverting with a
gain of 100 set by on-chip res_high_po feedback, runs from 1.6 to 1.98 V over
-40 to 85 C, and holds the input-referred offset to 100 uV without trim at
1.6 V over -40 to 85 C; at 1.98 V with the input common mode at 0.72 V the
offset exceeds 100 uV. The
first stage is chopped at 250 kHz: the input chopper swaps the inputs at the
gates of an nfet_01v8_lvt pair, and the demodulating chopper swaps the diode
connection and the output between the pair's two drains, so the offset and
1/f noise of both the pair and its pfet_01v8_lvt loads are moved to the
chopping frequency and integrated away by the Miller capacitor. A
ripple-reduction loop, enabled by the rrl port, cancels the triangular ripple
that the chopped offset leaves at the output.

```
 bridge --1k-- inp --[input chopper]--[lvt pair]--d1,d2--[demodulator]--+-- g (diode side)
                          |                                             +-- o1 --[stage2]--+-- out
 fb ------------- inn ----+                          lvt loads on g      Cc 16 pF, Rz      |
  ^                                                                                       |
  +------------------------ fbnet: Rf 99 kOhm (out to fb), Rg 1 kOhm (fb to ref) ---------+
 clk 250 kHz --[clkgen]-- ph1 ph1b ph2 ph2b        [bias] -- vbn (tail, sink)

 out --[rrl: sampler, chopped gm3, integrator]-- cp --> correction pair gm4 at d1, d2 (in chop_stage)
 rrl port, clock-loss detector --> reset, cp = cn = ref
```

In ph1 the input chopper puts inp on the gate of the pair device whose drain
is switched to o1, and the other drain is the diode side; ph2 swaps both. The
second stage is a common-source pfet_01v8_lvt made of sixteen copies of the
drawn load finger, so its current density equals the loads' and o1 sits at g.
Its sink is cascoded by copies of the drawn pair finger whose gates take the
input common mode (inn), so the sink units run at the tail units' drain
voltage. The tail and the sink are copies of one bias unit from a constant-gm
beta multiplier with start-up.

The ripple-reduction loop senses the ripple at the output through two
correlated-double-sampling capacitors, each released for one phase, so in
each phase it sees the rise of out since the last phase edge. gm3, chopped
like the first stage, integrates that rise with alternating sign on cp, so a
slow slope of the output cancels and gm3's own offset integrates to zero. The
correction pair gm4 sits in chop_stage beside the input pair and on its tail,
with its gates on cp and on ref, and adds a differential current at d1 and d2
before the demodulator. It is chopped exactly as the offset current is and
cancels it, so the correction shows as ripple and hardly at the baseband.
The loop cancels most of the ripple at tt, 1.8 V, 27 C (the table below). At
1.6 V, -40 C and vcm 0.90 V it fails to, and a part with little offset then
shows more ripple with rrl high than with rrl low. Because the correction pair
shares the tail, the loads carry exactly nine bias units in both modes, and
stage2's sink carries eighteen. A clock-loss detector holds cp = ref when the
clock stops, whenever rrl is low, and in every operating point, and releases
the loop 4.5 to 11 us (one to three periods over the corners) after the clock
returns.

| Mode | rrl | Output ripple | Notes |
|---|---|---|---|
| chopped | low | gm1 Vos1 / (2 fchop Cc), 37.6 mVpp | the amplifier as signed off before the loop |
| ripple-reduced | high | 1.78 mVpp, 21 times less at tt, 1.8 V, 27 C | settles within 36 us of a clock that starts on a powered, settled amplifier, at ss and ff; after a power-up with the clock running it first grows far above the rrl-low ripple and settles later |

The ripple figures are |mean| + 3 sigma over 20 mismatch samples at tt,
1.8 V, 27 C, from `make ripple-modes` (every block extracted, commit
f15f437), and the settling figure is the worst of five samples at ss and at ff
from the sign-off run below. Disabling the loop moved the offset's sigma from
6.0 to 6.2 uV in the same samples.

Every block is drawn by its own gdstk script in `layout/` (`make gds`), signed
off alone by its configuration in `signoff/` (Magic and KLayout DRC with zero
errors, netgen LVS, capacitance-only extraction and one row on the block), and
simulated from its extracted netlist in every row of the amplifier. Only the
nets between blocks keep estimated wire loads, in `cells/amp.spice` and
`cells/chopamp.spice`.

Neither DRC deck checks that npc encloses each contact on poly by 0.1 um
(licon.15): Magic ignores the drawn npc layer and makes its own, and the kit's
KLayout deck checks npc enclosure only inside areaid:core. `pytest` checks that
margin on the drawn shapes of all six blocks (`tests/test_layout_markers.py`).

| Block | Size | Area | Matching as drawn | Own row |
|---|---|---|---|---|
| chop_stage | 53.7 x 69.4 um | 3,727 um2 | choppers mirror images about the pair's axis, pair ABBA/BAAB with dummies, correction fingers above the outer pair fingers, loads in a checkerboard | switch on-resistance, phase-line coupling |
| stage2 | 182.4 x 110.1 um | 20,088 um2 | sink and cascode units on one pitch with dummies, M6 in two rows like the loads, Miller MIM array beside Rz, filter and bypass in a column apart from o1 and out | second-stage gain A2 |
| bias | 77.1 x 26.9 um | 2,074 um2 | diode between two pairs of wide units with dummies, resistor strip between dummy strips, lvt mirror ABBA | unit current at tt |
| clkgen | 134.5 x 14.4 um | 1,942 um2 | ph2 path the mirror image of the ph1 path about the input buffer | shortest non-overlap gap |
| fbnet | 110.3 x 24.0 um | 2,649 um2 | one row: dummy, Rf string, six Rg units, Rf string, dummy | DC ratio as a gain |
| rrl | 120.8 x 163.9 um | 19,792 um2 | sampling and integrating capacitors common-centroid, gm3 pair ABBA, mirror halves and follower cross-coupled about one centroid with dummies, switches symmetric to the phase lines | loop gain per chop period |

![chop_stage](doc/chop_stage.png)

The other blocks' plots are `doc/stage2.png`, `doc/bias.png`,
`doc/clkgen.png`, `doc/fbnet.png` and `doc/rrl.png` (`make layout-png`).

## Results

All figures come from `signoff run` on every configuration in `.ci/run` on a
clean clone of commit f15f437 on 2026-12-26, with the ripple-reduction loop
enabled (rrl high) unless a row says otherwise. Every row of
`signoff/chopamp.toml` simulates all six blocks from their extracted layouts
(capacitance only), so the Source column says "extracted, all blocks". Each
figure is the worst case over the row's corners and points. The offset and
ripple rows give |mean| + 3 sigma over 20 fixed-seed mismatch samples, and the
gain mismatch row the range of its 20 samples. The datasheet
(`doc/datasheet.rst`) gives the minimum, typical and maximum of every row.

| Row | Limit | Result | Where | Source |
|---|---|---|---|---|
| residual offset, chopping | within +/-100 uV | -27.4 uV | ss, 1.6 V, -40 C | extracted, all blocks, 20 samples |
| residual offset at vcm 0.72 V | within +/-100 uV | 51.4 uV | tt, 1.6 V, -40 C | extracted, all blocks, 20 samples |
| residual offset at 49.7 % and 50.3 % duty | within +/-100 uV | -28.8 uV | ss, 1.6 V, -40 C, 49.7 % | extracted, all blocks, 20 samples |
| residual offset, loop disabled | within +/-100 uV | -33.5 uV | ss, 1.6 V, -40 C | extracted, all blocks, 20 samples |
| offset with clocks frozen (reported) | none | -2.09 mV | tt, 1.6 V, -40 C | extracted, all blocks, 20 samples |
| closed-loop gain, typical | 38.8 to 40.2 dB | 39.76 dB | tt, vcm 0.72 and 0.90 V | extracted, all blocks |
| closed-loop gain, every corner | 38.8 to 40.2 dB | 39.74 to 39.77 dB | all | extracted, all blocks |
| closed-loop gain, every mismatch sample | 38.8 to 40.2 dB | 39.72 to 39.80 dB | tt, vcm 0.90 V | extracted, all blocks, 20 samples |
| closed-loop gain 40 us after the clock stops | 38.8 to 40.2 dB | 39.77 to 39.79 dB | all | extracted, all blocks |
| -3 dB bandwidth | 10 kHz or more | 12.19 kHz | ss | extracted, all blocks |
| -3 dB bandwidth at -40 and 85 C | 10 kHz or more | 11.82 kHz | ss, 85 C | extracted, all blocks |
| loop phase margin, also at -40 and 85 C | 60 deg or more | 91.3 deg | ff, 85 C | extracted, all blocks |
| unity-gain phase margin (stretch) | 50 deg or more | 56.9 deg | ff | extracted, all blocks |
| white noise at 250 kHz (estimate from .noise) | 30 nV/rtHz or less | 23.9 nV/rtHz | ff | extracted, all blocks |
| the same at -40 and 85 C | 30 nV/rtHz or less | 28.0 nV/rtHz | ss, 85 C | extracted, all blocks |
| bias start-up from a 10 us ramp | 20 us or less | 12.9 us | ss, 1.6 V | extracted, all blocks |
| supply current | 120 uA or less | 72.1 uA | tt | extracted, all blocks |
| output ripple (stretch) and residual ripple | 60 and 3 mVpp or less | 1.78 mVpp | tt | extracted, all blocks, 20 samples |
| output ripple at ff | 60 mVpp or less | 1.72 mVpp | ff | extracted, all blocks, 5 samples |
| ripple settling after the clock starts | 60 us or less | 36 us | ss, sample 2 | extracted, all blocks, 5 samples at ss and ff |
| model ripple against transistors, loop disabled | 20 % or less | 2.11 % | tt, sample 1 | model against extracted, all blocks, 2 samples |
| model ripple against transistors, loop enabled | 20 % or less | 8.80 % | tt, sample 2 | model against extracted, all blocks, 2 samples |
| first-stage gain A1 | 42 dB or more | 42.4 dB | ss, 1.6 V, -40 C, vcm 0.90 V | extracted, all blocks |
| pair VDS - VDSsat | 50 mV or more | 298 mV | ss, 1.6 V, -40 C, vcm 0.90 V | extracted, all blocks |
| tail VDS - VDSsat | 50 mV or more | 76 mV | ff, 1.6 V, 85 C, vcm 0.72 V | extracted, all blocks |
| switch on-resistance, both choppers | 2 kOhm or less | 1.61 kOhm | ss, 1.6 V, -40 C, vcm 0.90 V | extracted, all blocks |
| v(o1) - v(g), clock held, no mismatch | within +/-0.5 mV | -0.43 mV | ss, 1.6 V, -40 C, vcm 0.90 V | extracted, all blocks |
| v(o1) - v(g), chopped, loop running, no mismatch | within +/-0.5 mV | -0.41 mV | ss, 1.6 V, -40 C, vcm 0.90 V | extracted, all blocks |
| clock non-overlap | 3 to 10 ns | 4.95 to 9.32 ns | ff to ss | extracted, all blocks |
| phase-to-complement skew | 1 ns or less | 0.18 ns | ff | extracted, all blocks |
| output swing at 1 % gain compression, 1.6 V (reported) | none | 0.20 to 0.36 V low, 1.08 to 1.30 V high | ff, 85 C sets both worst ends | extracted, all blocks |
| supply rejection, clock held (reported) | none | 62.1 dB at 1 kHz, 14.3 dB at 250 kHz | ss | extracted, all blocks |
| area of the six blocks (reported) | none | 50,271 um2 | sum of bounding boxes | layout |
| phase-line and correction-gate coupling, g1 against g2 and d1 against d2 | 0.2 fF or less | 0.02 fF | chop_stage | extracted capacitors |
| second-stage gain A2 | 14.6 dB or more | 27.2 dB | ff | stage2 extracted, own configuration |
| bias unit current at tt | 1.25 to 3 uA | 2.46 uA | tt | bias extracted, own configuration |
| clkgen shortest gap | 3 ns or more | 4.91 ns | ff | clkgen extracted, own configuration |
| fbnet ratio as a gain | 39.5 to 40.2 dB | 40.0 dB | all | fbnet extracted, own configuration |
| rrl loop gain per chop period | 0.25 to 0.7 | 0.32 to 0.57 | ss to ff | rrl extracted, own configuration |

The offset rows at 0.72 V, at the duty-cycle ends and with the loop disabled,
the gain mismatch and clock-stop rows, the ripple-reduction rows, the rows at
both temperature ends, the swing, supply-rejection and area rows and the rows
below the first-stage gain are the project's own. The last six come from the
blocks' own configurations, each of which also passes Magic and KLayout DRC
with zero errors, netgen LVS and capacitance-only extraction. stage2's
stretch row a2_budget prints 27.2 to 28.3 dB against the 28 dB that the
architecture's A1 x A2 and A1 budgets leave; the design misses it on the
schematic too, and the loop's gain rows hold. The planted circuit faults
(start-up branch disconnected and one bias multiplier unit on vbn, each drawn
in the layout and the schematic alike, and the correction pair's gates crossed,
caught by rrl's loop-gain row) and the planted layout fault (one demodulator
via left out) are each caught by the row they aim at. Every configuration ends
in SIGNOFF PASS. `make check` took 1,818 s and used 12,310 s of user plus
system CPU time (GNU time) on eight cores in that run, over the budget of
12,000 s. After two more bench changes the last clean-clone run (commit
e7d4d7c, the same verdicts) used 12,207 s, and the clean-clone run of
fbbac2f, the same benches on a slower machine, used 33,540 s, so the CPU
budget is the one open item in `signoff/pending`; `doc/runs.rst` gives every run and what was
tried.

## Ports

The IP is `chopamp` in `cells/chopamp.spice`; `amp` is the open-loop core.

| Port | Direction | Description |
|---|---|---|
| inp | input | bridge signal node, through the bridge's source resistance of about 1 kOhm |
| ref | input | bridge reference node, driven by a buffer; the feedback network and the ripple-reduction loop's reference return here |
| out | output | amplifier output, gain 100 from inp - ref; load up to 10 pF |
| clk | input | 250 kHz chopping clock, rail to rail; duty cycle 50 +/- 0.3 % (a divide-by-two output, for example). A high clk holds ph1 |
| rrl | input | high enables the ripple-reduction loop; low, or a stopped clock, holds it in reset |
| vdd | supply | 1.6 to 1.98 V |
| vss | supply | ground and substrate |

The duty cycle matters because the first-stage offset averages to
Vos1 (2D - 1) after demodulation: 1 % of duty error on a 3.5 mV stage offset
gives 70 uV at the input. The offset rows run at 49.7 % and 50.3 % as well.

The source resistance at inp must match the 0.99 kOhm that fbnet presents at
inn. The input chopper injects charge into both inputs at every edge, and the
net current this draws gives an offset wherever the two source resistances
differ. Runs of the offset bench with 1.5 kOhm at inp, against 1 kOhm, moved
the offset by 2.6 to 6.4 uV at tt and ss, 1.6 V, -40 and 85 C, which is 5 to
13 nV for each ohm of mismatch (extracted chop_stage, no mismatch, recorded in
`doc/runs.rst`).

The sink-gate filter of stage2 is shorted during power-up by a switch whose
gate a capacitor lifts with the supply. The start-up figure holds for the
specification's 10 us supply ramp. A 1 ms ramp to 1.6 V at ss and -40 C also
lifts the switch's gate with the supply, to 1.13 V, until the bias starts near
0.7 ms, and the tail and sink currents are within 1 % of their final values at
0.96 ms, before the ramp ends (schematic run, recorded in `doc/runs.rst`).

| Cell | Ports | Contents |
|---|---|---|
| chop_stage | inp inn cp cn o1 ph1 ph1b ph2 ph2b vbn vdd vss | input chopper, lvt pair, correction pair, tail, lvt loads, demodulator (drawn) |
| stage2 | o1 out cm vbn vdd vss | lvt PMOS common source, cascoded NMOS sink, Cc, Rz, sink-gate filter |
| bias | vbn vdd vss | constant-gm beta multiplier with start-up |
| clkgen | clk ph1 ph1b ph2 ph2b vdd vss | input buffer, non-overlap latch, drivers |
| fbnet | out fb ref vss | 72 res_high_po units of 6 kOhm, bodies on vss |
| rrl | out ph1 ph1b ph2 ph2b rrl cp cn vbn vdd vss | sampler, chopped gm3, integrator, clock-loss detector and reset; cn is the reference (ref) |

## Commands

    make run         # chopped typical-corner transient: gain, offset, ripple and supply current
    make check       # pytest, then signoff run on every configuration in signoff/
    make gds         # draws every block of layout/ into build/gds/BLOCK.gds
    make layout-png  # redraws doc/BLOCK.png of every block from its GDS
    make crossings   # shortest bench of each block at the crossings, into doc/crossings.rst
    make ripple-modes  # output ripple at tt, 20 samples, with the loop disabled and enabled
    make model-params          # model parameters of tt mismatch sample 1, into build/model/params_tt.txt
    make spectrum              # model output spectrum over 10,000 chop periods, doc/spectrum.png
    make offset-vs-fchop       # model offset against chop frequency, doc/offset_fchop.png
    make spectrum-loop         # model output spectrum with the ripple-reduction loop enabled, doc/spectrum_loop.png
    make ripple-settling       # model ripple of each period after the clock starts, loop enabled, doc/ripple_settling.png
    make plots DATASHEET_RUN=build/signoff/chopamp            # datasheet curves of a signoff run
    make characteristics DATASHEET_RUN=build/signoff/chopamp  # doc/characteristics.rst of that run

They install the Python packages they need first (`requirements.txt`, which
holds gdstk for the layout). `make gmid` builds the gm/ID tables in
`build/gmid/`. CI runs `.ci/run`, which installs what it uses and calls
`make check`, and prints the user plus system CPU time of `make check` (GNU
time), which must stay at or below 12,000 s so that a build machine with two
cores finishes within its two hours. `make crossings`, `make ripple-modes`, the
model's long records and the datasheet targets are not part of `make check`.
The long records need Verilator, and the model bench needs Icarus Verilog,
which `.ci/run` installs when it is missing.

## Sign-off

The project needs the `signoff` command, which is installed on the build
machines. It runs every bench of `signoff/chopamp.toml` at the typical, slow
and fast corners, with fixed-seed mismatch where a row asks for it, and holds
each figure to the specification's limits, which are kept unchanged in
`signoff/chopamp.limits.toml`. Every block takes its extracted netlist there.
The locked rows run with the ripple-reduction loop enabled, except the model
row, which compares the model with the transistors with the loop disabled;
the held-clock benches (ac, loop, noise, frozen) see the loop in reset, as the
amplifier itself does while its clock is held.
`signoff/chop_stage.toml`, `stage2.toml`, `bias.toml`, `clkgen.toml`,
`fbnet.toml` and `rrl.toml` check each drawn block alone: Magic and KLayout
DRC, LVS with netgen, capacitance-only extraction, the block's own row and its
area. For chop_stage these are the switch row and the coupling rows read from
the extracted capacitors.

signoff takes an x line of a deck that holds a drawn cell's name as a word for
an instance of that cell and renames the probes below it, so the decks call
the amplifier's enable net `enable`, never `rrl`. Only a last line of SIGNOFF
PASS means signed off. SIGNOFF OPEN means that everything that failed is
listed, with its reason, in `signoff/pending`.

## Devices

The circuit uses sky130_fd_pr__nfet_01v8, pfet_01v8 and nfet_01v8_lvt, and also
pfet_01v8_lvt. The loads and the second-stage device are pfet_01v8_lvt because
pfet_01v8 has |VT| near 1.17 V at -40 C, which would leave the input pair in
triode at 1.6 V and vcm 0.90 V. `tools/gmid.py` therefore builds gm/ID tables
of all four devices at tt, ss and ff, and the device sizes in `cells/` come
from them.

## Documents

- `doc/datasheet.rst`: the datasheet, with the electrical characteristics (`doc/characteristics.rst`, generated from a signoff run) and the main curves
- `doc/model.rst`: the behavioural model, how its parameters are measured, and its agreement with the transistors
- `doc/records.rst`: the model's long records, output spectrum and offset against chop frequency
- `doc/design_review.rst`: the review of the plan and of the first landed circuit, with the row that covers each finding
- `doc/failures.rst`: design failures met so far, with cause and fix
- `doc/runs.rst`: the counted run table of the sign-off run and the recorded runs
- `doc/crossings.rst`: the shortest bench of each block at the crossings (generated by `tools/crossings.py`)
