{#- Jinja2 template of ota_fc, the stand-in for the Hdl21 generator -#}
.subckt {{ block }} VDD VSS INP INN OUT
* Input pair, folding sinks with the NMOS cascodes, tail with the PMOS cascodes and mirror, bias, and load
{% for line in placements %}
{{ line }}
{% endfor %}
.ends {{ block }}
