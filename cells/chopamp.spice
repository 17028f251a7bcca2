* closed-loop amplifier, gain 100
.include cells/amp.spice
.subckt chopamp inp ref out clk rrl vdd vss
xamp inp fb out ref clk rrl vdd vss amp
xfb out fb ref vss fbnet
cw1 fb vss 20f
.ends chopamp
