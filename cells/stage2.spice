* second stage: lvt pmos common source, nmos sink, miller cc with nulling rz
.subckt stage2 o1 out cm vbn vdd vss

* common source
* sixteen copies of the drawn load finger of chop_stage (w 7, l 8) at 2.81 uA each, so o1 sits at g
* by construction. a wider finger would differ in vt and current density from the drawn one.
xm6_1 out o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xm6_2 out o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xm6_3 out o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xm6_4 out o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xm6_5 out o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xm6_6 out o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xm6_7 out o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xm6_8 out o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xm6_9 out o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xm6_10 out o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xm6_11 out o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xm6_12 out o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xm6_13 out o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xm6_14 out o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xm6_15 out o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xm6_16 out o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58

* sink cascode
* eighteen copies of the drawn input pair finger (w 10, l 4) at 2.5 uA each, gates on the input common
* mode, so the sink's drains sit at the pair's source voltage and the sink units copy the tail units'
* vds. without it the sink ran 3 to 6 % hot against the tail and o1 sat 4 to 5 mV below g.
xm8_1 out cm sc vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm8_2 out cm sc vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm8_3 out cm sc vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm8_4 out cm sc vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm8_5 out cm sc vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm8_6 out cm sc vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm8_7 out cm sc vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm8_8 out cm sc vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm8_9 out cm sc vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm8_10 out cm sc vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm8_11 out cm sc vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm8_12 out cm sc vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm8_13 out cm sc vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm8_14 out cm sc vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm8_15 out cm sc vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm8_16 out cm sc vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm8_17 out cm sc vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm8_18 out cm sc vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* sink
* eighteen bias units, 45 uA, gates on the filtered vbs. the loads carry nine units (the input
* pair's eight and the correction pair's one), and m6 has twice their fingers
xm7_1 sc vbs vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_2 sc vbs vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_3 sc vbs vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_4 sc vbs vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_5 sc vbs vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_6 sc vbs vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_7 sc vbs vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_8 sc vbs vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_9 sc vbs vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_10 sc vbs vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_11 sc vbs vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_12 sc vbs vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_13 sc vbs vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_14 sc vbs vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_15 sc vbs vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_16 sc vbs vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_17 sc vbs vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_18 sc vbs vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* sink gate filter
* the bias's flicker noise on vbn would reach the input through the sink, divided only by
* the first stage's gain at 250 kHz; 0.9 mohm and about 9 pF with the sink gates put a pole near 19 kHz
xrf1 vbn vf1 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrf2 vf1 vf2 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrf3 vf2 vf3 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrf4 vf3 vbs vss sky130_fd_pr__res_high_po w=0.35 l=250
xcf1 vss vbs vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcf2 vss vbs vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* filter bypass at power-up
* charging the filter through 0.9 mohm took the sink over 50 us to settle after the supply ramp.
* xcbyp lifts byp with the ramp, so xbyp shorts the filter while the bias comes up. once vbn runs,
* the xrel stack drains byp, and xbyp opens 17 to 40 us after the ramp starts, when vbs has long
* caught up with vbn.
* lvt, since vbs sits 0.6 to 0.67 V above the body; w/l of 4 holds vbs within about 0.1 mV of vbn until release
xbyp vbn byp vbs vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 0.5 pF
xcbyp vdd byp sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* two l = 20 um in series, 1/80 of a bias unit, 15 to 45 nA over the corners
xrel1 byp vbn rel vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrel2 rel vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* compensation
* cc = 16 pF sets gbw = gm1 / (2 pi cc), about 1.7 MHz for gm1 near 170 uS, for ripple and unity-gain phase margin
xcc1 cx o1 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcc2 cx o1 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcc3 cx o1 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcc4 cx o1 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcc5 cx o1 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcc6 cx o1 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcc7 cx o1 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcc8 cx o1 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* rz of about 9 kohm puts the lhp zero close to the unity-gain crossover. the l = 8 um
* loads and m6 load o1 and g with twice the gate area, which cost 20 deg of unity-gain margin at ff
xrz out cx vss sky130_fd_pr__res_high_po w=0.35 l=8
.ends stage2
