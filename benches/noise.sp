input-referred noise estimate at 250 kHz, clock held high
.include cells/chopamp.spice
.param vcm=0.9 loop=1

* supply
vdd vdd 0 {vdd}

* bridge with a noiseless 1 kohm source, reference node through a buffer
vbr brref 0 {vcm}
vsig sig brref dc 0 ac 1
rsig sig inp 1k noisy=0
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

* ngspice has no periodic noise analysis, so this is the unchopped white floor as an estimate
.control
set num_threads=1
noise v(out) vsig lin 3 249k 251k
setplot noise1
let en_nv = 1e9*inoise_spectrum[1]
echo "en_nv = $&en_nv"
.endc
.end
