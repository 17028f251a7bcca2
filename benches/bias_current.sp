bias unit current with vbn loaded as in the amplifier
.param vcm=0.9

* supply, bridge at balance behind 1 kohm, reference node through a buffer
vdd vdd 0 {vdd}
vbr brref 0 {vcm}
rsig brref inp 1k
eref ref 0 brref 0 1

* clock held high and loop enabled, each behind 1 kohm
* the held clock leaves the loop in reset with cp = cn, so the loop's bias units draw their running current
rclk vdd clk 1k
renable vdd enable 1k

* the closed-loop amplifier wired from its blocks as amp.spice and chopamp.spice wire them,
* so that vbn is a node of this deck. keep this in step with those two files.
xclk clk ph1 ph1b ph2 ph2b vdd 0 clkgen
xdut vbn vdd 0 bias
xcs inp fb cp ref o1 ph1 ph1b ph2 ph2b vbn vdd 0 chop_stage
xs2 o1 out fb vbn vdd 0 stage2
xrrl out ph1 ph1b ph2 ph2b enable cp ref vbn vdd 0 rrl
xfb out fb ref 0 fbnet
cw1 ph1 0 40f
cw2 ph1b 0 40f
cw3 ph2 0 40f
cw4 ph2b 0 40f
cw5 vbn 0 20f
cw6 cp 0 10f
cw7 fb 0 20f
cl out 0 10p

* one unit copied from vbn, its drain held at vbn as the diode's is
xcopy copyd vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
ecopy held 0 vbn 0 1
vcopy held copyd 0

.control
set num_threads=1
op
let unit_ua = i(vcopy)*1e6
echo "unit_ua = $&unit_ua"
echo "vbn = $&v(vbn)"
echo "vout = $&v(out)"
.endc
.end
