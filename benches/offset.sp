residual offset and ripple, chopping
.include cells/chopamp.spice
.param vcm=0.9 duty=0.5 rsource=1k loop=1

* supply
vdd vdd 0 {vdd}

* bridge at balance, 1 kohm source unless rsource is set, reference node through a buffer
vbr brref 0 {vcm}
vsig sig brref dc 0 ac 1
rsig sig inp {rsource}
eref ref 0 brref 0 1

* 250 kHz clock, 5 ns edges, behind 1 kohm, duty taken at the 50 % crossings
vclk clksrc 0 pulse(0 {vdd} 1u 5n 5n {duty*4u - 5n} 4u)
rclk clksrc clk 1k

* loop enable behind 1 kohm
venable enablesrc 0 {loop*vdd}
renable enablesrc enable 1k

xdut inp ref out clk enable vdd 0 chopamp
cl out 0 10p

* the default reltol of 1e-3 moved one sample's chopped offset by 2 to 10 uV with the step
* control alone; 1e-4 agrees with 3e-5, with a 5 ns step and with gear within 0.1 uV
.option reltol=1e-4

* klu took a loop-enabled run at ss from 31 to 24 s and moved its offset by 0.02 uV
.option klu

* trtol 12 against the default 7 moved eleven samples by at most 0.6 uV; in the sign-off runs
* it took the mean offset run from 30.0 to 28.2 s with every block extracted. trtol 14 moved two
* of the samples by 2 uV
.option trtol=12

.control
set num_threads=1
* closed-loop gain of this netlist and sample at 10 Hz, clock held low, for the input referral
ac lin 1 10 10
let gain = abs(v(out))/abs(v(sig) - v(brref))
echo "closed_loop_gain = $&gain" > gain.txt

* settled by 80 us, then ten chop periods
* a step limit of 200 ns moved the offset by under 0.015 uV against 80 ns in three ss samples and
* saved a twentieth of the time; 80 ns had moved it by under 0.002 uV against 20 ns
tran 10n 120u 0 200n
set wr_singlescale
set wr_vecnames
let vo = v(out) - v(ref)
let vi = v(sig) - v(ref)
wrdata chopped.txt vo vi
let balance = v(xdut.xamp.o1) - v(xdut.xamp.xcs.g)
wrdata balance.txt balance
.endc
.end
