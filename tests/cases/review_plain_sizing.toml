# Plain sizing of the design review

# Every L is 1 um and each sink is 80/1 um at about 80 uA, as in finding R1
limits = "signoff/ota_fc.limits.toml"
block = "ota_fc_review"

[supply]
nominal = 1.8

[load]
capacitance = 2e-12

[budget]
current = 172.5e-6

[topology]
fold_ratio = 1.01
vdsat_margin = 0.03
ugf_aim = 22e6
finger_max_um = 7.0
mim_side_max_um = 30.0

[roles.input]
device = "pfet_01v8"
l_um = 1.0
id_per_w = 0.13

[roles.tail]
device = "pfet_01v8"
l_um = 1.0
id_per_w = 1.5

[roles.sink]
device = "nfet_01v8"
l_um = 1.0
id_per_w = 1.0

[roles.ncascode]
device = "nfet_01v8"
l_um = 1.0
id_per_w = 0.85

[roles.pcascode]
device = "pfet_01v8"
l_um = 1.0
id_per_w = 0.32

[roles.source]
device = "pfet_01v8"
l_um = 1.0
id_per_w = 1.35

[bias]
device = "nfet_01v8"
mirror_device = "pfet_01v8"
l_um = 4.0
reference = 2.5e-6
core_ratio = 4
core_id_per_w = 0.2
nd_width_um = 1.0
