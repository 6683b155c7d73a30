# Test limits at vicm 0.9 V, one tt corner

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {vicm = 0.9, vocm = 0.9}

[[spec]]
name = "dc_gain"
figure = "loop.gain_db"
min = 60
unit = "dB"

[[spec]]
name = "ugf"
figure = "loop.ugf_mhz"
min = 20
unit = "MHz"

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 65
unit = "deg"

[[spec]]
name = "input_noise"
figure = "noise.vn_100k_nv"
max = 25
unit = "nV/rtHz"

[[spec]]
name = "supply_current"
figure = "dc.idd_ua"
max = 400
unit = "uA"

[[spec]]
name = "output_swing"
figure = "swing.swing_v"
min = 1.0
unit = "V"
