Single device operating point at a set drain current
.lib %(models)s/sky130.lib.spice %(process)s
.temp %(temp)s
vd d 0 %(vd)s
vg g 0 0
vb b 0 %(vb)s
vs s 0 dc 0 ac 1
xm1 d g s b %(model)s w=%(w)s l=%(l)s nf=%(nf)s ad=%(ad)s as=%(ad)s pd=%(pd)s ps=%(pd)s

.control
* Find the gate voltage that draws the set current
dc vg 0 %(vg_stop)s %(vg_step)s
let drain_current = abs(i(vd))
let gate_voltage = abs(v(g))
meas dc vgs_set find gate_voltage when drain_current = %(current)s
let vg_set = %(sign)s * vgs_set
set vgs_text = "$&vgs_set"

* Bias the device there and read it
alter vg dc = $&vg_set
op
let id_op = abs(@m.xm1.m%(model)s[id])
let gm_op = @m.xm1.m%(model)s[gm]
let gds_op = @m.xm1.m%(model)s[gds]
let cgg_op = @m.xm1.m%(model)s[cgg] + @m.xm1.m%(model)s[cgso] + @m.xm1.m%(model)s[cgdo] + @m.xm1.m%(model)s[cgbo]
let cdd_op = @m.xm1.m%(model)s[cdd] + @m.xm1.m%(model)s[cgdo] + @m.xm1.m%(model)s[capbd]
let vth_op = abs(@m.xm1.m%(model)s[vth])
let vdsat_op = abs(@m.xm1.m%(model)s[vdsat])
echo "vgs = $vgs_text"
echo "id = $&id_op"
echo "gm = $&gm_op"
echo "gds = $&gds_op"
echo "cgg = $&cgg_op"
echo "cdd = $&cdd_op"
echo "vth = $&vth_op"
echo "vdsat = $&vdsat_op"

* Read the source's capacitance from the imaginary part of its admittance at 1 MHz, the rest at AC ground
ac lin 1 1meg 1meg
let css_ac = abs(imag(i(vs))) / (2 * pi * 1e6)
echo "css = $&css_ac"
.endc
.end
