kind = "models"
kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.6
temp = -40

[[corner]]
name = "ff"
process = "ff"
vdd = 1.98
temp = 85

[[spec]]
name = "offset"
figure = "offset.vos_uv"
min = -100
max = 100
unit = "uV"
about = "input-referred offset after chopping, |mean| + 3 sigma"
samples = 5
statistic = "3sigma"
corners = ["tt", "ss"]
at = {vdd = 1.6, temp = [-40, 85]}

[[spec]]
name = "gain_tt"
figure = "gain.gain_db"
min = 38.8
max = 40.2
unit = "dB"
about = "closed-loop gain, typical corner"
corners = ["tt"]
at = {vcm = [0.72, 0.90]}

[[spec]]
name = "gain"
figure = "gain.gain_db"
min = 38.8
max = 40.2
unit = "dB"
about = "closed-loop gain"
at = {vcm = [0.72, 0.90]}

[[spec]]
name = "bandwidth"
figure = "ac.bw_khz"
min = 10
unit = "kHz"
about = "closed-loop -3 dB bandwidth"

[[spec]]
name = "model_ripple"
figure = "model.ripple_err_pct"
max = 20
unit = "%"
about = "output ripple of the behavioural model against the transistors"
samples = 2
corners = ["tt"]

[[spec]]
name = "core_area"
figure = "chop_stage.area_um2"
unit = "um2"
about = "bounding box of the chopped first stage, reported"
stretch = true
