* The cells of bench startup
* chop_stage, extracted by Magic
.subckt chop_stage inp inn o1 ph1 ph1b ph2 ph2b vbn vdd vss
.ends
* stage2
.subckt stage2 o1 out cm vbn vdd vss
.ends
