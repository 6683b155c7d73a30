{#- Jinja2 template of ota_fc, the stand-in for the Hdl21 generator -#}
{% macro mos(name, drain, gate, source, body) %}
{% set device = devices[name] %}
{% for finger in range(device.fingers) %}
x{{ name }}_{{ finger }} {{ drain }} {{ gate }} {{ source }} {{ body }} sky130_fd_pr__{{ device.model }} w={{ device.finger_w }} l={{ device.l }} nf=1 ad={{ device.area }} as={{ device.area }} pd={{ device.perimeter }} ps={{ device.perimeter }}
{% endfor %}
{% endmacro %}
.subckt {{ block }} VDD VSS INP INN OUT
* Input pair, folding sinks with the NMOS cascodes, and tail with the PMOS cascodes and mirror
{{ placements.ota_fc_pair }}
{{ placements.ota_fc_nfold }}
{{ placements.ota_fc_pload }}

* Beta-multiplier core and its mirror
{{ mos("MB1", "VN", "VN", "VSS", "VSS") -}}
{{ mos("MB2", "VP", "VN", "RS", "VSS") -}}
{{ mos("MB3", "VP", "VP", "VDD", "VDD") -}}
{{ mos("MB4", "VN", "VP", "VDD", "VDD") -}}
xRB1 RS RM VSS sky130_fd_pr__res_xhigh_po_0p35 l={{ bias.xhigh }}
xRB2 RM VSS VSS sky130_fd_pr__res_generic_nd w={{ bias.nd_width }} l={{ bias.nd }}

* Sink, VBN2 and VBP2 legs, each cascode leg a diode or a replica stack
{{ mos("MB5", "VBN", "VP", "VDD", "VDD") -}}
{{ mos("MB6", "VBN", "VBN", "VSS", "VSS") -}}
{{ mos("MB7", "VBN2", "VP", "VDD", "VDD") -}}
{% if "MB11" in devices %}
{{ mos("MB8", "VBN2", "VBN2", "RN", "VSS") -}}
{{ mos("MB11", "RN", "VBN2", "VSS", "VSS") -}}
{% else %}
{{ mos("MB8", "VBN2", "VBN2", "VSS", "VSS") -}}
{% endif %}
{{ mos("MB9", "VBP2", "VN", "VSS", "VSS") -}}
{% if "MB12" in devices %}
{{ mos("MB10", "VBP2", "VBP2", "RP", "VDD") -}}
{{ mos("MB12", "RP", "VBP2", "VDD", "VDD") -}}
{% else %}
{{ mos("MB10", "VBP2", "VBP2", "VDD", "VDD") -}}
{% endif %}
{% if "MS1" in devices %}

* Start-up injector from VDD into VN, its pull-down and the pull-up stack from VDD to ST
{{ mos("MS1", "VDD", "ST", "VN", "VSS") -}}
{{ mos("MS2", "ST", "VN", "VSS", "VSS") -}}
{% for name in pullups %}
{{ mos(name, "ST" if loop.last else "SU" ~ loop.index, "VSS", "VDD" if loop.first else "SU" ~ (loop.index - 1), "VDD") -}}
{% endfor %}
{% endif %}

* Load and extra output capacitance, top plate on OUT
{% for prefix, bank in (("CL", load), ("CX", extra)) %}
{% for unit in range(bank.units) %}
x{{ prefix }}_{{ unit }} OUT VSS sky130_fd_pr__cap_mim_m3_1 w={{ bank.side }} l={{ bank.side }}
{% endfor %}
{% endfor %}
.ends {{ block }}
