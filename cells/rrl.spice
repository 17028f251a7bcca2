* ripple-reduction loop: sampler of out, chopped gm3, integrator, clock-loss reset
.subckt rrl out ph1 ph1b ph2 ph2b rrl cp cn vbn vdd vss

* pmos reference
* two copies of gm3's tail, so that the follower below carries the tail current and runs at the
* density of gm3's mirror at every corner; copied at a fifth into each ramp
xpbn1 pb vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpbn2 pb vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpbp pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sampler
* correlated double sampling of out. x1 is clamped to cn through ph2 and released for ph1, so in
* ph1 it sits at cn plus the rise of out since the end of ph2; x2 the other way round. a slow slope
* of out cancels between the phases, and the clamps' charge, alike on both, cancels too.
* 0.6 pF each, about ten times the gate and switch capacitance on ga
xcs1 out x1 sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcs2 out x2 sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xk1n x1 ph2 cn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk1p x1 ph2b cn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk2n x2 ph1 cn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk2p x2 ph1b cn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gm3 input, the released sample in each phase
xs1n x1 ph1 ga vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1p x1 ph1b ga vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2n x2 ph2 ga vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2p x2 ph2b ga vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gm3
* an nmos pair in weak inversion near 90 na a side, gm3 near 2 us. its output is demodulated like
* the first stage's, so its offset and its mirror's become a ripple on cp that integrates to zero
xm3a da ga s3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3b db cn s3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3t s3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58

* gm3 mirror
* its sources sit on vm, one lvt threshold above cp, so the diode side follows cp within a few mV
* wherever the loop has put it. the demodulator swaps da and db between the two, and any difference
* between them would reach cp at every edge and through the devices' output conductance, with one sign
* the halves are large because their mismatch moved g3 at every edge, and the charge that moved
* it reached cp with the phase's sign, a square wave that the demodulator turned into offset:
* 20 to 47 uV in some samples with w 16 l 4, and 4 to 7 uV in the same samples with w 64 l 16
xl3a da g3 vm vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=16 ad=18.56 as=18.56 pd=128.58 ps=128.58
xl3b db g3 vm vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=16 ad=18.56 as=18.56 pd=128.58 ps=128.58
* the follower carries the tail current, twice the density of one mirror half on twice the width
xfm vss cp vm vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=16 ad=37.12 as=37.12 pd=256.58 ps=256.58
xfs vm pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gm3 demodulator
* ph1: da is the diode side and db drives cp; ph2 swaps them
xd1n da ph1 g3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd1p da ph1b g3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2n db ph1 cp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2p db ph1b cp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd3n db ph2 g3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd3p db ph2b g3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd4n da ph2 cp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd4p da ph2b cp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* integrator
* about 3.5 pF of lvt gate, inverted at every cp the loop can reach. with gm3 it sets a
* per-period loop gain near 0.4 at tt and ss and 0.6 at ff
xci1 vss cp vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=9 ad=5.8 as=5.8 pd=40.58 ps=40.58
xci2 vss cp vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=9 ad=5.8 as=5.8 pd=40.58 ps=40.58

* reset
* holds cp = cn, and ga at cn so that gm3's input is defined in an operating point
xr1n cp rst cn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1p cp rstb cn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr2n ga rst cn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr2p ga rstb cn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ramp currents
xpr1 r1 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr2 r2 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre e pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clock-loss detector
* r1 charges through ph1 and is emptied by ph2, r2 the other way round. a held phase lets its
* ramp reach the inverter's threshold, and dead rises
xcr1 r1 vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xcr2 r2 vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xer1 r1 ph2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xer2 r2 ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1n a1 r1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1p a1 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2n a2 r2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2p a2 r2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdna dead a1 nd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdnb nd a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdpa dead a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdpb dead a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enable input
xenn rrlb rrl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenp rrlb rrl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* release
* e is emptied while dead or rrl is low and then charges before rst falls, so the loop restarts
* only on a clock that has run for a whole period. 0.6 pF gives 4.5 us at ff and 11 us at ss,
* counted from the clock's first returning edge
xce e vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xee1 e dead vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xee2 e rrlb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xo1n rst e vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xo1p rst e vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xo2n rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xo2p rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends rrl
