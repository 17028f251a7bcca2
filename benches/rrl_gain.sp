per-period gain of the ripple-reduction loop, with a chopped offset current planted at d1
.include cells/chopamp.spice
.param vcm=0.9
.csparam half = {vdd/2}

* supply
vdd vdd 0 {vdd}

* bridge at balance, 1 kohm source, reference node through a buffer
vbr brref 0 {vcm}
rsig brref inp 1k
eref ref 0 brref 0 1

* 250 kHz clock, 5 ns edges, behind 1 kohm
vclk clksrc 0 pulse(0 {vdd} 1u 5n 5n 1.995u 4u)
rclk clksrc clk 1k

* loop enabled behind 1 kohm
* the enable node is not named rrl: signoff takes any x line that holds the drawn cell's
* name as a word for an instance of it, and would rewrite the probes below xdut
venable enablesrc 0 {vdd}
renable enablesrc enable 1k

xdut inp ref out clk enable vdd 0 chopamp
cl out 0 10p

* 0.3 uA into d1, a chopped offset current that the loop must cancel
iplant 0 xdut.xamp.xcs.d1 dc 0.3u

.option reltol=1e-4
.option klu

.control
set num_threads=1
save v(out) v(xdut.xamp.xrrl.rst)
tran 10n 26u 0 80n

* ripple of the first three whole chop periods after the reset falls, peak to peak
* the triangle's slope spreads the first period's peak, so the gain is the geometric
* mean of two periods' ratios rather than the first ratio alone
meas tran released when v(xdut.xamp.xrrl.rst)=$&half fall=1
let start = 1u + 4u*ceil((released - 1u)/4u)
let ripple = vector(3)
let period = 0
while period < 3
  let from = start + period*4u
  let to = from + 4u
  unlet high low
  meas tran high max v(out) from=$&from to=$&to
  meas tran low min v(out) from=$&from to=$&to
  let ripple[period] = high - low
  let period = period + 1
end
let loop_gain = 1 - sqrt(ripple[2]/ripple[0])
let released_us = released*1e6
let ripple_first_mvpp = ripple[0]*1e3
let ripple_third_mvpp = ripple[2]*1e3
echo "released_us = $&released_us"
echo "ripple_first_mvpp = $&ripple_first_mvpp"
echo "ripple_third_mvpp = $&ripple_third_mvpp"
echo "loop_gain = $&loop_gain"
.endc
.end
