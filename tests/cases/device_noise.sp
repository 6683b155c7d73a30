Single device drain noise at a set drain current
.lib %(models)s/sky130.lib.spice %(process)s
.temp %(temp)s
vd d 0 %(vd)s
vg g 0 0 ac 1
xm1 d g 0 0 %(model)s w=%(w)s l=%(l)s nf=%(nf)s ad=%(ad)s as=%(ad)s pd=%(pd)s ps=%(pd)s

* Read the drain current through vd as a voltage
h1 out 0 vd 1

.control
* Find the gate voltage that draws the set current
dc vg 0 %(vg_stop)s %(vg_step)s
let drain_current = abs(i(vd))
let gate_voltage = abs(v(g))
meas dc vgs_set find gate_voltage when drain_current = %(current)s
let vg_set = %(sign)s * vgs_set
set vgs_text = "$&vgs_set"

* Bias the device there and run the noise analysis
alter vg dc = $&vg_set
op
let gm_op = @m.xm1.m%(model)s[gm]
echo "vgs = $vgs_text"
echo "gm = $&gm_op"
noise v(out) vg dec 1 1k 1meg
setplot noise1
let sid = onoise_spectrum * onoise_spectrum
let sid_1k = sid[0]
let sid_100k = sid[2]
echo "sid_1k = $&sid_1k"
echo "sid_100k = $&sid_100k"
.endc
.end
