closed-loop gain from +2 mV and -2 mV steps, chopping
.include cells/chopamp.spice
.param vcm=0.9 loop=1

* supply
vdd vdd 0 {vdd}

* bridge, 1 kohm source, +2 mV until 120 us then -2 mV, reference node through a buffer
vbr brref 0 {vcm}
vsig sig brref pwl(0 2m 120u 2m 120.005u -2m)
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

* each level settles for 80 us, then ten chop periods are averaged
* a 200 ns step limit moved the gain by under 0.004 dB against 80 ns at ss and in one tt sample
.tran 10n 240u 0 200n
* klu: a quarter less time than the default solver on these transients
.option klu

* trtol 12 moved the gain by at most 0.034 dB against the default 7 at ss, ff and one tt sample,
* in three quarters of the time; trtol 20 moved it by 0.17 dB at ss and vcm 0.9 V
.option trtol=12

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
let vo = v(out) - v(ref)
let vi = v(sig) - v(ref)
wrdata chopped.txt vo vi
.endc
.end
