* open-loop amplifier: chopped first stage, second stage, ripple-reduction loop, bias and clock generator
.subckt amp inp inn out ref clk rrl vdd vss
xclk clk ph1 ph1b ph2 ph2b vdd vss clkgen
xbias vbn vdd vss bias
xcs inp inn cp ref o1 ph1 ph1b ph2 ph2b vbn vdd vss chop_stage
xs2 o1 out inn vbn vdd vss stage2
xrrl out ph1 ph1b ph2 ph2b rrl cp ref vbn vdd vss rrl
* estimated wire loads of the phase lines between clkgen and the choppers
cw1 ph1 vss 40f
cw2 ph1b vss 40f
cw3 ph2 vss 40f
cw4 ph2b vss 40f
cw5 vbn vss 20f
cw6 cp vss 10f
.ends amp
