second stage gain, loaded as in the closed-loop amplifier
.param vcm=0.9

* supply, bias and the reference buffer
vdd vdd 0 {vdd}
xbias vbn vdd 0 bias
vref ref 0 {vcm}

* out into the feedback network and the load, cascode gates on fb as amp ties them to inn
xdut o1 out fb vbn vdd 0 stage2
xfb out fb ref 0 fbnet
cfb fb 0 20f
cl out 0 10p

* first stage in its place
* a slow servo sets o1 where the closed loop puts it (out at ref), and o1 is driven
* through 0.7 mohm, the first stage's output resistance at an a1 near 42 db and gm1 near 170 us
eerror error 0 out ref 1
rservo error lag 10meg
cservo lag 0 1
eservo drive 0 lag 0 1e4
vsig src drive dc 0 ac 1
rsrc src o1 700k

.control
set num_threads=1
op
echo "vout = $&v(out)"
echo "vo1 = $&v(o1)"
ac lin 1 10 10
let a2 = vdb(out) - vdb(o1)
echo "a2_db = $&a2"
.endc
.end
