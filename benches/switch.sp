on-resistance of one chopper transmission gate
.param vcm=0.9

* supply and phase
vdd vdd 0 {vdd}
vph ph 0 {vdd}
vphb phb 0 0

* the devices of one input-chopper gate of chop_stage
va a 0 {vcm}
vb b 0 {vcm + 1m}
xsn a ph b 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsp a phb b vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

.control
op
let ron = 1m/abs(i(vb))/1e3
echo "ron_kohm = $&ron"
.endc
.end
