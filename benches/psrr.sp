supply rejection, clock held high
.include cells/chopamp.spice
.param vcm=0.9 loop=1

* supply, its ac source switched in after the signal run
vdd vdd 0 dc {vdd} ac 0

* bridge, 1 kohm source, reference node through a buffer
vbr brref 0 {vcm}
vsig sig brref dc 0 ac 1
rsig sig inp 1k
eref ref 0 brref 0 1

* clock held high behind 1 kohm, from the clock driver's own supply
vclk clksrc 0 {vdd}
rclk clksrc clk 1k

* loop enable behind 1 kohm
venable enablesrc 0 {loop*vdd}
renable enablesrc enable 1k

xdut inp ref out clk enable vdd 0 chopamp
cl out 0 10p

.control
set num_threads=1
save v(out)

* signal gain
ac dec 20 100 1meg
meas ac signal_1k find vm(out) at=1k
meas ac signal_250k find vm(out) at=250k
* measures stay with their plot, so the signal gains are carried in variables
set signal_1k = $&signal_1k
set signal_250k = $&signal_250k

* supply gain
alter vsig acmag = 0
alter vdd acmag = 1
ac dec 20 100 1meg
meas ac supply_1k find vm(out) at=1k
meas ac supply_250k find vm(out) at=250k

* rejection referred to the input
let psrr_1k = 20*log10($signal_1k/supply_1k)
let psrr_250k = 20*log10($signal_250k/supply_250k)
echo "psrr_1k_db = $&psrr_1k"
echo "psrr_250k_db = $&psrr_250k"
.endc
.end
