Mirror node pole of the sized low-voltage cascode mirror
.lib %(models)s/sky130.lib.spice %(process)s
.temp %(temp)s

* Set the supply, the cascode bias and M11's drain
vsupply vdd 0 %(vdd)s
vbias vbp2 0 %(vbp2)s
vcopy s2 0 %(vs2)s

* Pull the branch current out of X and inject the test current
ibranch x 0 dc %(branch)s ac 1

* Place M10, M8 and M11, one instance a finger
%(instances)s

.control
* Find the VBP2 that puts M10 at the sizing's source-drain voltage
dc vbias 0.2 1.2 1m
let vsd10_sweep = v(vdd) - v(s1)
let vbp2_sweep = v(vbp2)
meas dc vbp2_set find vbp2_sweep when vsd10_sweep = %(source_vsd)s
alter vbias dc = $&vbp2_set

* Read the operating point, summed over the fingers
op
let id10 = 0
let gm10 = 0
let cgg10 = 0
foreach finger %(m10_fingers)s
  let id10 = id10 + abs(@m.xm10_{$finger}.m%(model10)s[id])
  let gm10 = gm10 + @m.xm10_{$finger}.m%(model10)s[gm]
  let cgg10 = cgg10 + @m.xm10_{$finger}.m%(model10)s[cgg] + @m.xm10_{$finger}.m%(model10)s[cgso] + @m.xm10_{$finger}.m%(model10)s[cgdo] + @m.xm10_{$finger}.m%(model10)s[cgbo]
end
let id11 = 0
let cgg11 = 0
foreach finger %(m11_fingers)s
  let id11 = id11 + abs(@m.xm11_{$finger}.m%(model11)s[id])
  let cgg11 = cgg11 + @m.xm11_{$finger}.m%(model11)s[cgg] + @m.xm11_{$finger}.m%(model11)s[cgso] + @m.xm11_{$finger}.m%(model11)s[cgdo] + @m.xm11_{$finger}.m%(model11)s[cgbo]
end
let id8 = 0
let gm8 = 0
let gmbs8 = 0
let cdd8 = 0
foreach finger %(m8_fingers)s
  let id8 = id8 + abs(@m.xm8_{$finger}.m%(model8)s[id])
  let gm8 = gm8 + @m.xm8_{$finger}.m%(model8)s[gm]
  let gmbs8 = gmbs8 + @m.xm8_{$finger}.m%(model8)s[gmbs]
  let cdd8 = cdd8 + @m.xm8_{$finger}.m%(model8)s[cdd] + @m.xm8_{$finger}.m%(model8)s[cgdo] + @m.xm8_{$finger}.m%(model8)s[capbd]
end
let vdsat10 = abs(@m.xm10_0.m%(model10)s[vdsat])
let vdsat8 = abs(@m.xm8_0.m%(model8)s[vdsat])
let vsd10 = v(vdd) - v(s1)
let vsd8 = v(s1) - v(x)
let vsg10 = v(vdd) - v(x)
let vbias_op = v(vbp2)

* Print the operating point before the AC analysis takes over the current plot
echo "vbp2 = $&vbias_op"
echo "vsd10 = $&vsd10"
echo "vsd8 = $&vsd8"
echo "vsg10 = $&vsg10"
echo "vdsat10 = $&vdsat10"
echo "vdsat8 = $&vdsat8"
echo "id10 = $&id10"
echo "id11 = $&id11"
echo "id8 = $&id8"
echo "gm10 = $&gm10"
echo "gm8 = $&gm8"
echo "gmbs8 = $&gmbs8"
echo "cgg10 = $&cgg10"
echo "cgg11 = $&cgg11"
echo "cdd8 = $&cdd8"

* Sweep |v(X)| for the unit test current and find its 3 dB corner
ac dec 200 1k 100g
let transimpedance = mag(v(x))
meas ac z_low find transimpedance at = 1k
let z_corner = z_low / sqrt(2)
meas ac f_pole when transimpedance = z_corner fall = 1
meas ac z_peak max transimpedance

* Read the corner from the peak too, because |v(X)| rises before it falls
let z_peak_corner = z_peak / sqrt(2)
meas ac f_pole_peak when transimpedance = z_peak_corner fall = 1

* Read the capacitance that the test current sees at X
* The source pulls the test current out of X, so the node's admittance is -1/v(x).
let admittance = -1 / v(x)
let node_capacitance = imag(admittance) / (2 * pi * frequency)
meas ac c_low find node_capacitance at = 1meg
echo "z_low = $&z_low"
echo "z_peak = $&z_peak"
echo "f_pole = $&f_pole"
echo "f_pole_peak = $&f_pole_peak"
echo "c_low = $&c_low"
.endc
.end
