offset with the clock held high, choppers in ph1
.include cells/chopamp.spice
.param vcm=0.9 loop=1

* supply
vdd vdd 0 {vdd}

* bridge at balance, 1 kohm source, reference node through a buffer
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

* klu: a quarter less time than the default solver on these transients
.option klu

.control
set num_threads=1
* closed-loop gain at 10 Hz of this netlist and sample, for the input referral
ac lin 1 10 10
let gain = abs(v(out))/abs(v(sig) - v(brref))
set gain = $&gain
echo "closed_loop_gain = $gain"

* operating point, then a short held transient to confirm it
op
let vos_op = 1e6*(v(out) - v(ref))/$gain
echo "vos_op_uv = $&vos_op"
* the clock is held, so a 200 ns step limit gives the same figures in a quarter of the time
tran 10n 20u 0 200n
meas tran vo_avg avg v(out) from=15u to=20u
meas tran vr_avg avg v(ref) from=15u to=20u
meas tran o1_avg avg v(xdut.xamp.o1) from=15u to=20u
meas tran g_avg avg v(xdut.xamp.xcs.g) from=15u to=20u
let vos = 1e6*(vo_avg - vr_avg)/$gain
let o1_g = 1e3*(o1_avg - g_avg)
echo "vos_uv = $&vos"
echo "o1_minus_g_mv = $&o1_g"
.endc
.end
