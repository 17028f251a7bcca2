non-overlap gap of clkgen over one clock period, with the amplifier's phase-line loads
.csparam half = {vdd/2}

* supplies, the clock generator on its own source
vdd vdd 0 {vdd}
vclk vddclk 0 {vdd}

* bench clock, 250 khz, rising at 0.5 us and falling at 2.5 us
vsrc src 0 pulse(0 {vdd} 0.5u 5n 5n 1.995u 4u)
rsrc src clk 1k
xdut clk ph1 ph1b ph2 ph2b vddclk 0 clkgen

* both choppers and the loop at mid-rail
vcm cm 0 0.9
rinp cm inp 1k
rinn cm inn 1k
xchop inp inn cpr cm o1 ph1 ph1b ph2 ph2b vbn vdd 0 chop_stage
xbias vbn vdd 0 bias
xrrl cm ph1 ph1b ph2 ph2b vdd cpr cm vbn vdd 0 rrl
xhold o1 cm 0 sky130_fd_pr__res_high_po w=0.35 l=1000

* phase lines between the blocks, the amplifier's estimate
cw1 ph1 0 40f
cw2 ph1b 0 40f
cw3 ph2 0 40f
cw4 ph2b 0 40f

.control
set num_threads=1
save v(ph1) v(ph2)

* trtol=1 holds the edge times to about 0.02 ns at a fraction of the run time
option trtol=1
tran 1n 2.7u

* ph2 falls before ph1 rises after the rising clock edge, and the other way after the falling one
meas tran ph2fall when v(ph2)=$&half fall=1 td=0.5u >> edges.txt
meas tran ph1rise when v(ph1)=$&half rise=1 td=0.5u >> edges.txt
meas tran ph1fall when v(ph1)=$&half fall=1 td=2.5u >> edges.txt
meas tran ph2rise when v(ph2)=$&half rise=1 td=2.5u >> edges.txt
let gap_rise_ns = (ph1rise - ph2fall)*1e9
let gap_fall_ns = (ph2rise - ph1fall)*1e9
let nonoverlap_min_ns = min(gap_rise_ns, gap_fall_ns)
echo "nonoverlap_min_ns = $&nonoverlap_min_ns"
.endc
.end
