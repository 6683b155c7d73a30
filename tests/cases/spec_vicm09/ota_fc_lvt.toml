# Test specification of ota_fc at vicm 0.9 V with a low-threshold input pair and a UGF aim above its reach

limits = "limits.toml"
block = "ota_fc"

[supply]
nominal = 1.8

[load]
capacitance = 5e-12

[budget]
current = 238.443e-6

[topology]
fold_ratio = 1.2
vdsat_margin = 0.0375
source_margin = 0.0293
# Each cascode gate from a long diode ("diode") or a replica stack ("replica")
cascode_bias = "diode"
ugf_aim = 30e6
finger_max_um = 7.0
mim_side_max_um = 30.0

# Device, gate length and current density of each amplifier role
[roles.input]
device = "pfet_01v8_lvt"
l_um = 0.5
id_per_w = 0.13

[roles.tail]
device = "pfet_01v8"
l_um = 1.0
id_per_w = 0.5

[roles.sink]
device = "nfet_01v8_lvt"
l_um = 3.0
id_per_w = 0.5

[roles.ncascode]
device = "nfet_01v8"
l_um = 0.75
id_per_w = 0.406566

[roles.pcascode]
device = "pfet_01v8"
l_um = 0.75
id_per_w = 0.269646

[roles.source]
device = "pfet_01v8"
l_um = 0.35
id_per_w = 0.988737

# Beta-multiplier reference and its mirror legs
[bias]
device = "nfet_01v8"
mirror_device = "pfet_01v8"
l_um = 4.0
reference = 2.5e-6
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
