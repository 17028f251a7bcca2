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
xdut inp inn o1 ph1 ph1b ph2 ph2b vbn vdd 0 chop_stage
xs2 o1 out vbn vdd 0 stage2
cl out 0 10p

* dc feedback only, so the ac record is open loop
rfb out inn 10meg
cfb inn 0 1

.control
op
let vds_pair1 = @m.xdut.xm1a.msky130_fd_pr__nfet_01v8_lvt[vds]
let vds_pair2 = @m.xdut.xm2a.msky130_fd_pr__nfet_01v8_lvt[vds]
let sat_pair1 = @m.xdut.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let sat_pair2 = @m.xdut.xm2a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let vds_tail = @m.xdut.xmt1.msky130_fd_pr__nfet_01v8[vds]
let sat_tail = @m.xdut.xmt1.msky130_fd_pr__nfet_01v8[vdsat]
let pair_margin = 1000*min(vds_pair1 - sat_pair1, vds_pair2 - sat_pair2)
let tail_margin = 1000*(vds_tail - sat_tail)
let o1_g = 1000*(v(o1) - v(xdut.g))
echo "pair_margin_mv = $&pair_margin"
echo "tail_margin_mv = $&tail_margin"
echo "o1_minus_g_mv = $&o1_g"
echo "vout = $&v(out)"
ac dec 10 1 100meg
meas ac a1_db find vdb(o1) at=10
meas ac a_db find vdb(out) at=10
.endc
.end
