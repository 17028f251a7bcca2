on-resistance of the input chopper and the demodulator of chop_stage
.param vcm=0.9

* supply and both phases held on
* with ph1 and ph2 on together, inp reaches inn through two paths of two input switches each,
* and o1 reaches d1 and d2 through one demodulator switch each, so each path's resistance is
* that of one switch at the cell's own bias
vdd vdd 0 {vdd}
vph1 ph1 0 {vdd}
vph1b ph1b 0 0
vph2 ph2 0 {vdd}
vph2b ph2b 0 0

* bias and the first stage loaded by the second
xbias vbn vdd 0 bias
vinp inp 0 {vcm}
vinn inn 0 {vcm + 1m}
* the ripple loop holds its correction gates at the input common mode while the clock is held
vref ref 0 {vcm}
xdut inp inn ref ref o1 ph1 ph1b ph2 ph2b vbn vdd 0 chop_stage
xs2 o1 out inp vbn vdd 0 stage2
cl out 0 10p

* test current into o1, split between the two demodulator paths
itest 0 o1 0

.control
set num_threads=1
* each op opens a new plot, so figures of the first are carried in variables
op
let ron_in_kohm = 1m/abs(i(vinn))/1e3
let drop = v(o1) - (v(xdut.d1) + v(xdut.d2))/2
let vg = v(xdut.g)
set ron_in = $&ron_in_kohm
set drop0 = $&drop
set vg = $&vg

alter itest dc = 1u
op
let drop = v(o1) - (v(xdut.d1) + v(xdut.d2))/2
let ron_dem_kohm = 2*(drop - $drop0)/1u/1e3
let ron_kohm = max($ron_in, ron_dem_kohm)

echo "ron_in_kohm = $ron_in"
echo "ron_dem_kohm = $&ron_dem_kohm"
echo "ron_kohm = $&ron_kohm"
echo "vg = $vg"
.endc
.end
