* chopped first stage: input chopper, lvt pair, correction pair, tail, lvt loads, demodulator
.subckt chop_stage inp inn cp cn o1 ph1 ph1b ph2 ph2b vbn vdd vss

* input chopper
* ph1 puts inp on the gate of m2, whose drain feeds o1 in ph1, so the loop gain stays negative
* nmos L = 1 um for VT at ss cold and mid-rail, W = 40 um for ron near 1.5 kohm there
* pmos halves carry little current at vcm 0.72 to 0.90 V and are sized to cancel the nmos charge
xsi1n inp ph1 g2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsi1p inp ph1b g2 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsi2n inn ph1 g1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsi2p inn ph1b g1 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsi3n inp ph2 g1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsi3p inp ph2b g1 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsi4n inn ph2 g2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsi4p inn ph2b g2 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* input pair
* 10 uA a side in four drawn fingers, 0.25 uA/um at gm/ID near 17 in the tt table, gm1 near 170 uS
* for the white-noise floor
* L = 4 um holds gm/gds near 165 against lvt dibl, so A1 stays above 42 dB
xm1a d1 g1 tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1b d1 g1 tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1c d1 g1 tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1d d1 g1 tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2a d2 g2 tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2b d2 g2 tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2c d2 g2 tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2d d2 g2 tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* correction pair
* gm4 of the ripple-reduction loop. it shares the tail, so the loads carry exactly nine units
* whatever the split, and runs at the input fingers' density, so its gates sit at the input common
* mode (cn is ref). w = 2 um gives gm4 near 9 uS and a range of about +/-1.1 uA
xm5a d1 cp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5b d2 cn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail
* nine bias units, 22.5 uA: eight for the input pair, one for the correction pair
xmt1 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt2 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt4 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt5 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt6 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt7 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt8 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt9 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* loads
* lvt, since pfet_01v8 near 1.17 V |VT| cold leaves the pair in triode at 1.6 V
* 10 uA a side in four drawn fingers at low gm/ID, so the loads add little noise; stage2 repeats this finger
* l = 8 um, because o1 - g is the vds difference between m6 and the loads over their intrinsic gain,
* and l = 4 um left it near 1 mV at vcm 0.72 V, 85 C
xm3a d1 g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xm3b d1 g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xm3c d1 g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xm3d d1 g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xm4a d2 g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xm4b d2 g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xm4c d2 g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xm4d d2 g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58

* demodulator
* swaps the diode connection and the output between d1 and d2, so the load mismatch is chopped too
* no dc current flows here. w = 8 um, l = 0.5 um keeps ron under 1.5 kohm at every g (0.68 to 1.23 V),
* highest at ss, 85 C, 1.6 V, with a tenth of the input switches' channel charge
xsd1n d1 ph1 g vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsd1p d1 ph1b g vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsd2n d2 ph1 o1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsd2p d2 ph1b o1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsd3n d2 ph2 g vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsd3p d2 ph2b g vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsd4n d1 ph2 o1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsd4p d1 ph2b o1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends chop_stage
