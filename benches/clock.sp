clock generator driving both choppers
.csparam half = {vdd/2}

* supplies, the clock generator on its own source
vdd vdd 0 {vdd}
vclk vddclk 0 {vdd}

* bench clock, 250 khz, first rising edge at 0.5 us
vsrc src 0 pulse(0 {vdd} 0.5u 5n 5n 1.995u 4u)
rsrc src clk 1k
xclk clk ph1 ph1b ph2 ph2b vddclk 0 clkgen

* both choppers and the loop at mid-rail
vcm cm 0 0.9
rinp cm inp 1k
rinn cm inn 1k
xchop inp inn cpr cm o1 ph1 ph1b ph2 ph2b vbn vdd 0 chop_stage
xbias vbn vdd 0 bias

* ripple-reduction loop on the same phase lines, enabled, its output held at mid-rail
xrrl cm ph1 ph1b ph2 ph2b vdd cpr cm vbn vdd 0 rrl

* about 1 mohm holds o1 near mid-rail in place of the second stage
xhold o1 cm 0 sky130_fd_pr__res_high_po w=0.35 l=1000

* phase lines, the same estimate as in the amplifier
cw1 ph1 0 40f
cw2 ph1b 0 40f
cw3 ph2 0 40f
cw4 ph2b 0 40f

.control
set num_threads=1
save v(ph1) v(ph1b) v(ph2) v(ph2b) i(vclk)

* trtol=1 keeps the edge times within 0.02 ns of a fixed 0.05 ns step, in a tenth of its run time
option trtol=1
tran 1n 12.5u

* both clock edges of three periods
* each period starts with unlet, so a missing edge leaves its name undefined and the run stops
* with an error instead of reusing the last period's time. the measure lines go to edges.txt,
* which leaves the four figures alone in the log.
let shortest = 1
let longest = 0
let skew = 0
let period = 0
while period < 3
  let rising = 0.5u + period*4u
  let falling = rising + 2u

  unlet ph2fall ph2brise ph1rise ph1bfall ph1fall ph1brise ph2rise ph2bfall
  meas tran ph2fall when v(ph2)=$&half fall=1 td=$&rising >> edges.txt
  meas tran ph2brise when v(ph2b)=$&half rise=1 td=$&rising >> edges.txt
  meas tran ph1rise when v(ph1)=$&half rise=1 td=$&rising >> edges.txt
  meas tran ph1bfall when v(ph1b)=$&half fall=1 td=$&rising >> edges.txt
  meas tran ph1fall when v(ph1)=$&half fall=1 td=$&falling >> edges.txt
  meas tran ph1brise when v(ph1b)=$&half rise=1 td=$&falling >> edges.txt
  meas tran ph2rise when v(ph2)=$&half rise=1 td=$&falling >> edges.txt
  meas tran ph2bfall when v(ph2b)=$&half fall=1 td=$&falling >> edges.txt

  let gaps = vector(2)
  let gaps[0] = ph1rise - ph2fall
  let gaps[1] = ph2rise - ph1fall
  let shortest = min(shortest, vecmin(gaps))
  let longest = max(longest, vecmax(gaps))

  let skews = vector(4)
  let skews[0] = abs(ph2fall - ph2brise)
  let skews[1] = abs(ph1rise - ph1bfall)
  let skews[2] = abs(ph1fall - ph1brise)
  let skews[3] = abs(ph2rise - ph2bfall)
  let skew = max(skew, vecmax(skews))

  let period = period + 1
end

* three whole periods, clk low at both ends
unlet supply
meas tran supply avg i(vclk) from=0.25u to=12.25u >> edges.txt

let nonoverlap_min_ns = shortest*1e9
let nonoverlap_max_ns = longest*1e9
let skew_ns = skew*1e9
let idd_ua = -supply*1e6
echo "nonoverlap_min_ns = $&nonoverlap_min_ns"
echo "nonoverlap_max_ns = $&nonoverlap_max_ns"
echo "skew_ns = $&skew_ns"
echo "idd_ua = $&idd_ua"
.endc
.end
