.subckt bias vbn vdd vss

* reference unit, 2.5 ua at tt
xdiode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* k = 4, four units over the resistor
xwide1 vp vbn deg vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xwide2 vp vbn deg vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xwide3 vp vbn deg vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xwide4 vp vbn deg vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* 24 kohm, 73 squares at 325 ohm/sq
xres deg vss vss sky130_fd_pr__res_high_po w=1 l=72.5

* lvt mirror, l=8 for output resistance
* at ss, -40 c and 2.5 ua this pair needs 1.05 v of vsg, where pfet_01v8 would
* need 1.48 v and leave the nmos side in triode at 1.6 v.
xpdiode vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpmirror vbn vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up
* xstart pulls vp low while vbn is dead, so the start-up path is one lvt
* threshold (xpdiode) above a switch and still conducts cold at 1.6 v. once
* vbn is up, xsense holds kick low and the pull-up, gated by vbn itself,
* passes under 0.3 ua.

* weak pull-up, long l
xpull kick vbn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sense, small against the diode
xsense kick vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* small switch, off in normal running
xstart vp kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends
