feedback ratio of fbnet with the input chopper on fb
.param vcm=0.9

* supply and phases held in ph1
vdd vdd 0 {vdd}
vph1 ph1 0 {vdd}
vph1b ph1b 0 0
vph2 ph2 0 0
vph2b ph2b 0 {vdd}

* out driven through 1 kohm into the 10 pF load, ref from the bench buffer
vdrive drive 0 {vcm}
rdrive drive out 1k
cl out 0 10p
vref ref 0 {vcm}
xdut out fb ref 0 fbnet

* fb on inn of the first stage, which the second stage loads, as in the amplifier
xbias vbn vdd 0 bias
vinp inp 0 {vcm}
xcs inp fb ref ref o1 ph1 ph1b ph2 ph2b vbn vdd 0 chop_stage
xs2 o1 s2out fb vbn vdd 0 stage2
cs2 s2out 0 10p

.control
set num_threads=1
save v(out) v(fb)

* out 0.2 V either side of ref, as the gain row's input steps of 2 mV give
dc vdrive 0.7 1.1 0.4
let swing_out = v(out)[1] - v(out)[0]
let swing_fb = v(fb)[1] - v(fb)[0]
let gain_db = 20*log10(swing_out/swing_fb)
echo "gain_db = $&gain_db"
.endc
.end
