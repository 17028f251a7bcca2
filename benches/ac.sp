closed-loop bandwidth, clock held high
.include cells/chopamp.spice
.param vcm=0.9 loop=1

* supply
vdd vdd 0 {vdd}

* bridge, 1 kohm source, reference node through a buffer
vbr brref 0 {vcm}
vsig sig brref dc 0 ac 1
rsig sig inp 1k
eref ref 0 brref 0 1

* clock held high behind 1 kohm
vclk clksrc 0 {vdd}
rclk clksrc clk 1k

* loop enable behind 1 kohm
venable enablesrc 0 {loop*vdd}
renable enablesrc enable 1k
* the held clock leaves the loop in reset (cp = cn) whatever rrl is: its clock-loss detector sees no edge

xdut inp ref out clk enable vdd 0 chopamp
cl out 0 10p

.ac dec 40 10 10meg
.control
set num_threads=1
run
meas ac g0_db find vdb(out) at=100
let g3_db = g0_db - 3
meas ac f3db when vdb(out)=g3_db fall=1
let bw = f3db/1e3
echo "bw_khz = $&bw"
let closed_loop = v(out)/(v(sig) - v(brref))
set wr_singlescale
set wr_vecnames
wrdata closed_loop.dat closed_loop
.endc
.end
