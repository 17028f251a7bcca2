output swing, dc transfer with the clock held high
.include cells/chopamp.spice
.param vcm=0.9 loop=1
* the output from 20 mV below ground to 20 mV above the rail at a gain of 100
.csparam sweep_low = {-vcm/100 - 0.2m}
.csparam sweep_high = {(vdd - vcm)/100 + 0.2m}

* supply
vdd vdd 0 {vdd}

* bridge, 1 kohm source, reference node through a buffer
vbr brref 0 {vcm}
vsig sig brref 0
rsig sig inp 1k
eref ref 0 brref 0 1

* clock held high behind 1 kohm
vclk clksrc 0 {vdd}
rclk clksrc clk 1k

* loop enable behind 1 kohm
venable enablesrc 0 {loop*vdd}
renable enablesrc enable 1k

xdut inp ref out clk enable vdd 0 chopamp
cl out 0 10p

* klu: with the default solver every sweep point fell back to gmin stepping, ten times slower
.option klu

.control
set num_threads=1
save v(out) v(sig) v(brref)

* 20 mV a step at the output
dc vsig $&sweep_low $&sweep_high 200u
set wr_singlescale
set wr_vecnames
let vin = v(sig) - v(brref)
let vout = v(out)
wrdata swing.txt vin vout

.endc
.end
