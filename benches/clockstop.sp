closed-loop gain after the clock stops with the loop enabled
.include cells/chopamp.spice
.param vcm=0.9 loop=1
.csparam half = {vdd/2}

* supply
vdd vdd 0 {vdd}

* bridge, +2 mV step at 100 us, reference node through a buffer
vbr brref 0 {vcm}
vsig sig brref pwl(0 0 100u 0 100.005u 2m)
rsig sig inp 1k
eref ref 0 brref 0 1

* 250 kHz clock behind 1 kohm, held high from its rising edge at 60 us
vpulse pclk 0 pulse(0 {vdd} 0 5n 5n 1.995u 4u)
bclk clksrc 0 v = time < 60.1u ? v(pclk) : {vdd}
rclk clksrc clk 1k

* loop enable behind 1 kohm
venable enablesrc 0 {loop*vdd}
renable enablesrc enable 1k

xdut inp ref out clk enable vdd 0 chopamp
cl out 0 10p

* klu: a quarter less time than the default solver on these transients
.option klu

.control
set num_threads=1
save v(out) v(ref) v(sig) v(xdut.xamp.xrrl.rst)
tran 20n 200u 0 50n

* the loop's reset, the first time rst rises after the clock stops
meas tran reset_at when v(xdut.xamp.xrrl.rst)=$&half rise=1 td=60.2u
let reset_after_stop_us = (reset_at - 60u)*1e6
echo "reset_after_stop_us = $&reset_after_stop_us"

* output step, levels averaged before the step and after six closed-loop time constants at ss
meas tran before avg v(out) from=90u to=100u
meas tran after avg v(out) from=180u to=200u
meas tran vin_before avg v(sig) from=90u to=100u
meas tran vin_after avg v(sig) from=180u to=200u
let gain_db = 20*log10((after - before)/(vin_after - vin_before))
echo "gain_db = $&gain_db"
.endc
.end
