first stage gain and headroom, choppers held in ph1
.param vcm=0.9

* supplies and held phases
vdd vdd 0 {vdd}
vph1 ph1 0 {vdd}
vph1b ph1b 0 0
vph2 ph2 0 0
vph2b ph2b 0 {vdd}

* bias
xbias vbn vdd 0 bias

* first stage loaded by the second
vin inp 0 dc {vcm} ac 1
* the loop holds cp = cn at the reference, the input common mode, while the phases are held
xdut inp inn inp inp o1 ph1 ph1b ph2 ph2b vbn vdd 0 chop_stage
xs2 o1 out inp vbn vdd 0 stage2
cl out 0 10p

* dc feedback only, so the ac record is open loop
rfb out inn 10meg
cfb inn 0 1

* replicas of one pair finger of each side and of one tail unit
* the cell's devices are renumbered once it is extracted, so vdsat comes from copies that the
* bench holds, set to the terminal voltages of the labelled nets
vr1g r1g 0 0
vr1d r1d 0 0
vr1s r1s 0 0
xr1 r1d r1g r1s 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
vr2g r2g 0 0
vr2d r2d 0 0
vr2s r2s 0 0
xr2 r2d r2g r2s 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
vrtd rtd 0 0
xrt rtd vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1
op
let vds_pair1 = v(xdut.d1) - v(xdut.tail)
let vds_pair2 = v(xdut.d2) - v(xdut.tail)
let vds_tail = v(xdut.tail)
let o1_g = 1000*(v(o1) - v(xdut.g))
set vds_pair1 = $&vds_pair1
set vds_pair2 = $&vds_pair2
set vds_tail = $&vds_tail
set o1_g = $&o1_g
set vout = $&v(out)
alter vr1g dc = $&v(xdut.g1)
alter vr1d dc = $&v(xdut.d1)
alter vr1s dc = $&v(xdut.tail)
alter vr2g dc = $&v(xdut.g2)
alter vr2d dc = $&v(xdut.d2)
alter vr2s dc = $&v(xdut.tail)
alter vrtd dc = $&v(xdut.tail)

op
let sat_pair1 = @m.xr1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let sat_pair2 = @m.xr2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let sat_tail = @m.xrt.msky130_fd_pr__nfet_01v8[vdsat]
let pair_margin = 1000*min($vds_pair1 - sat_pair1, $vds_pair2 - sat_pair2)
let tail_margin = 1000*($vds_tail - sat_tail)
echo "pair_margin_mv = $&pair_margin"
echo "tail_margin_mv = $&tail_margin"
echo "o1_minus_g_mv = $o1_g"
echo "vout = $vout"

ac dec 10 1 100meg
meas ac a1_db find vdb(o1) at=10
meas ac a_db find vdb(out) at=10
.endc
.end
