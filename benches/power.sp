supply current, chopping
.include cells/chopamp.spice
.param vcm=0.9 loop=1

* supply
vdd vdd 0 {vdd}

* bridge at balance, 1 kohm source, reference node through a buffer
vbr brref 0 {vcm}
vsig sig brref 0
rsig sig inp 1k
eref ref 0 brref 0 1

* 250 kHz clock, 5 ns edges, behind 1 kohm
vclk clksrc 0 pulse(0 {vdd} 1u 5n 5n 1.995u 4u)
rclk clksrc clk 1k

* loop enable behind 1 kohm
venable enablesrc 0 {loop*vdd}
renable enablesrc enable 1k

xdut inp ref out clk enable vdd 0 chopamp
cl out 0 10p

* ten whole periods after 20 us
.tran 10n 60u 0 80n
* klu: a quarter less time than the default solver on these transients
.option klu

.control
set num_threads=1
run
meas tran iavg avg i(vdd) from=20u to=60u
let idd = -1e6*iavg
echo "idd_ua = $&idd"
.endc
.end
