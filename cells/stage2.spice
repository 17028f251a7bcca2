* second stage: lvt pmos common source, nmos sink, miller cc with nulling rz
.subckt stage2 o1 out vbn vdd vss

* common source
* eight copies of the load finger of chop_stage at 5 uA each, so o1 sits at g by construction
xm6_1 out o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=4 ad=4.06 as=4.06 pd=28.58 ps=28.58
xm6_2 out o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=4 ad=4.06 as=4.06 pd=28.58 ps=28.58
xm6_3 out o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=4 ad=4.06 as=4.06 pd=28.58 ps=28.58
xm6_4 out o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=4 ad=4.06 as=4.06 pd=28.58 ps=28.58
xm6_5 out o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=4 ad=4.06 as=4.06 pd=28.58 ps=28.58
xm6_6 out o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=4 ad=4.06 as=4.06 pd=28.58 ps=28.58
xm6_7 out o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=4 ad=4.06 as=4.06 pd=28.58 ps=28.58
xm6_8 out o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=4 ad=4.06 as=4.06 pd=28.58 ps=28.58

* sink
* sixteen bias units, 40 uA, gates on the filtered vbs
xm7_1 out vbs vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_2 out vbs vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_3 out vbs vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_4 out vbs vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_5 out vbs vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_6 out vbs vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_7 out vbs vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_8 out vbs vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_9 out vbs vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_10 out vbs vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_11 out vbs vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_12 out vbs vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_13 out vbs vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_14 out vbs vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_15 out vbs vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_16 out vbs vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* sink gate filter
* the bias's flicker noise on vbn would reach the input through the sink, divided only by
* the first stage's gain at 250 kHz; 1 mohm and about 6 pF put a pole near 27 kHz
xrf1 vbn vf1 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrf2 vf1 vf2 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrf3 vf2 vf3 vss sky130_fd_pr__res_high_po w=0.35 l=250
xrf4 vf3 vbs vss sky130_fd_pr__res_high_po w=0.35 l=250
xcf1 vss vbs vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcf2 vss vbs vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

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
* rz of 4.3 kohm with its heads moves the zero beyond the second pole
xrz out cx vss sky130_fd_pr__res_high_po w=0.35 l=3.4

* estimated wire loads
cw1 o1 vss 30f
cw2 out vss 30f
.ends stage2
