offset with the clock held high, choppers in ph1
.include cells/chopamp.spice
.param vcm=0.9

* supply
vdd vdd 0 {vdd}

* bridge at balance, 1 kohm source, reference node through a buffer
vbr brref 0 {vcm}
vsig sig brref 0
rsig sig inp 1k
eref ref 0 brref 0 1

* clock held high behind 1 kohm
vclk clksrc 0 {vdd}
rclk clksrc clk 1k

xdut inp ref out clk vdd 0 chopamp
cl out 0 10p

* operating point, then a short held transient to confirm it
.tran 10n 20u
.control
op
let vos_op = 1e4*(v(out) - v(ref))
echo "vos_op_uv = $&vos_op"
run
meas tran vo_avg avg v(out) from=15u to=20u
meas tran vr_avg avg v(ref) from=15u to=20u
meas tran o1_avg avg v(xdut.xamp.o1) from=15u to=20u
meas tran g_avg avg v(xdut.xamp.xcs.g) from=15u to=20u
let vos = 1e4*(vo_avg - vr_avg)
let o1_g = 1e3*(o1_avg - g_avg)
echo "vos_uv = $&vos"
echo "o1_minus_g_mv = $&o1_g"
.endc
.end
