loop gain with the feedback network and 10 pF, and in unity-gain feedback, clock held high
.include cells/chopamp.spice
.param vcm=0.9 loop=1

* supply and inputs
vdd vdd 0 {vdd}
vin inp 0 {vcm}
vref ref 0 {vcm}

* clock held high behind 1 kohm
* the held clock leaves the loop in reset (cp = cn) whatever rrl is: its clock-loss detector sees no edge
vclk clksrc 0 {vdd}
rclk clksrc clk 1k

* loop enable behind 1 kohm
venable enablesrc 0 {loop*vdd}
renable enablesrc enable 1k

* gain of 100: loop broken at inn, closed for dc through lbrk, driven for ac through cbrk
xa inp inn out ref clk enable vdd 0 amp
xfb out fb ref 0 fbnet
cl out 0 10p
lbrk fb inn 1t
cbrk inn drv 1
vdrv drv 0 dc 0 ac 1

* unity gain, broken the same way
xau inp innu outu ref clk enable vdd 0 amp
clu outu 0 10p
lbrku outu innu 1t
cbrku innu drvu 1
vdrvu drvu 0 dc 0 ac 1

.ac dec 40 10 100meg
.control
set num_threads=1
run
let lg = -v(fb)/v(inn)
let lgdb = db(lg)
let lgph = 180/pi*cph(lg)
meas ac ugf when lgdb=0 fall=1
meas ac ph find lgph at=ugf
let pm = 180 + ph
echo "pm_deg = $&pm"
let lgu = -v(outu)/v(innu)
let lgudb = db(lgu)
let lguph = 180/pi*cph(lgu)
meas ac ugfu when lgudb=0 fall=1
meas ac phu find lguph at=ugfu
let pmu = 180 + phu
echo "pm_unity_deg = $&pmu"
let fu = ugf/1e3
echo "ugf_khz = $&fu"
let fuu = ugfu/1e6
echo "ugf_unity_mhz = $&fuu"
set wr_singlescale
set wr_vecnames
wrdata loop.dat lg lgu
.endc
.end
