# Plain sizing of the design review

# Every L is 1 um and each sink is 80/1 um at about 80 uA, as in finding R1
# The reference is 5 uA, so that the tail and sinks mirror it in whole fingers of 5 um or more
limits = "../../signoff/ota_fc.limits.toml"
block = "ota_fc_review"

[supply]
nominal = 1.8

[load]
capacitance = 2e-12

[budget]
current = 172.5e-6

[topology]
# The folding current sits 10 percent over the input current, so it stays over it at every corner with each
# mirror read at its own drain voltage
fold_ratio = 1.1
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
id_per_w = 0.9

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
reference = 5e-6
core_ratio = 4
core_id_per_w = 0.2
nd_width_um = 1.0

# Start-up branch: an injector from VDD into VN, held on by a weak pull-up stack until VN rises
[startup]
injector_device = "nfet_01v8"
injector_w_um = 0.42
injector_l_um = 8.0
pullup_device = "pfet_01v8"
pullup_w_um = 0.42
pullup_l_um = 8.0
pullup_stack = 4
