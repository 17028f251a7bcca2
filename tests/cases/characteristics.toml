include = "characteristics.limits.toml"

[library]
cells = ["chop_stage", "stage2", "bias"]
schematic = "cells/{cell}.spice"

[[cell]]
name = "chop_stage"
layout = "build/gds/chop_stage.gds"

[[spec]]
name = "stage_gain"
figure = "stage.a1_db"
min = 42
unit = "dB"
about = "first-stage gain A1"
at = {vcm = [0.72, 0.90], vdd = 1.6, temp = [-40, 85]}

[[spec]]
name = "gain_mismatch"
figure = "gain.gain_db"
min = 38.8
max = 40.2
unit = "dB"
about = "closed-loop gain in every mismatch sample"
samples = 3
corners = ["tt"]
at = {vcm = 0.90}

[[spec]]
name = "ripple_bound"
figure = "offset.ripple_mvpp"
max = 60
unit = "mVpp"
about = "output ripple, |mean| + 3 sigma"
samples = 5
statistic = "3sigma"
corners = ["tt"]
