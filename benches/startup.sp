bias start-up of the whole amplifier from a supply ramp

* chopamp wired from its blocks as amp.spice and chopamp.spice wire them, except that
* the vss ports of chop_stage and stage2 are brought out, so that the tail current and the
* sink current can be read at zero-volt sources. keep this in step with those two files.
* stage2's vss port also returns the currents that charge the sink gate filter and drain its
* bypass gate, about 0.1 % of the sink current at most once vbs has settled.
.subckt probedamp inp ref out clk rrl vdd vss tailvss sinkvss
xclk clk ph1 ph1b ph2 ph2b vdd vss clkgen
xbias vbn vdd vss bias
xcs inp fb cp ref o1 ph1 ph1b ph2 ph2b vbn vdd tailvss chop_stage
xs2 o1 out fb vbn vdd sinkvss stage2
xrrl out ph1 ph1b ph2 ph2b rrl cp ref vbn vdd vss rrl
xfb out fb ref vss fbnet
cw1 ph1 vss 40f
cw2 ph1b vss 40f
cw3 ph2 vss 40f
cw4 ph2b vss 40f
cw5 vbn vss 20f
cw6 cp vss 10f
cw7 fb vss 20f
.ends

.param vcm=0.9

* ramped amplifier
* the bridge is excited from the same supply, so its common mode ramps with it.
* a bridge held at vcm from the start, with the clock held low, moved the times by under 0.05 us.
vramp vdd 0 pwl(0 0 10u {vdd})
vbr brref 0 pwl(0 0 10u {vcm})
rsig brref inp 1k
eref ref 0 brref 0 1

* clock held high behind 1 kohm, loop enabled, so the loop's bias units load vbn and it stays in reset
rclk vdd clk 1k
renable vdd enable 1k

xdut inp ref out clk enable vdd 0 tailvss sinkvss probedamp
vtail tailvss 0 0
vsink sinkvss 0 0
cl out 0 10p

* design current
* a second amplifier on a steady supply, pushed into its running state by the nodeset,
* gives the currents that the ramped one must reach. a bias whose start-up is broken
* still runs here, so the ramped copy cannot pass on its own leakage.
vsteady vdds 0 {vdd}
vbrs brrefs 0 {vcm}
rsigs brrefs inps 1k
erefs refs 0 brrefs 0 1
rclks vdds clks 1k
rrrls vdds rrls 1k
xdesign inps refs outs clks rrls vdds 0 tailvsss sinkvsss probedamp
vtaild tailvsss 0 0
vsinkd sinkvsss 0 0
cls outs 0 10p
.nodeset v(xdesign.vbn)=0.65 v(xdesign.xbias.vp)={vdd-0.95}

* klu: a quarter less time than the default solver on these transients
.option klu

.control
set num_threads=1
save i(vtail) i(vsink) i(vtaild) i(vsinkd)
tran 10n 60u 0 50n
meas tran itail_design avg i(vtaild) from=55u to=60u
meas tran isink_design avg i(vsinkd) from=55u to=60u
let itail_design_ua = itail_design*1e6
let isink_design_ua = isink_design*1e6
echo "itail_design_ua = $&itail_design_ua"
echo "isink_design_ua = $&isink_design_ua"
set wr_singlescale
set wr_vecnames
wrdata startup.dat i(vtail) i(vsink) i(vtaild) i(vsinkd)
.endc
.end
