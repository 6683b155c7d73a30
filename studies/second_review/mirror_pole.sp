Mirror node pole of the low-voltage cascode mirror
.lib models/sky130.lib.spice tt
.temp 27

* Set the supplies and bias
vsupply vdd 0 1.8
vbias vbp2 0 0.45
voutput out 0 0.9

* Pull the reference current and inject at X
ireference x 0 dc 80u ac 1
cnode x 0 1p

* Place the mirror devices
xm10 s8 x vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=1
xm8 x vbp2 s8 vdd sky130_fd_pr__pfet_01v8 w=380 l=0.5
xm11 out x vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=1

.control
* Read the operating point
op
let gm10 = @m.xm10.msky130_fd_pr__pfet_01v8[gm]
let gm8 = @m.xm8.msky130_fd_pr__pfet_01v8[gm]
let id10 = @m.xm10.msky130_fd_pr__pfet_01v8[id]
let id8 = @m.xm8.msky130_fd_pr__pfet_01v8[id]
let vsd10 = @m.xm10.msky130_fd_pr__pfet_01v8[vds]
let vsd8 = @m.xm8.msky130_fd_pr__pfet_01v8[vds]
let vdsat10 = @m.xm10.msky130_fd_pr__pfet_01v8[vdsat]
let vdsat8 = @m.xm8.msky130_fd_pr__pfet_01v8[vdsat]
let cgg10 = @m.xm10.msky130_fd_pr__pfet_01v8[cgg]
let cgg11 = @m.xm11.msky130_fd_pr__pfet_01v8[cgg]
let cdd8 = @m.xm8.msky130_fd_pr__pfet_01v8[cdd]
let gm_id10 = gm10 / id10
let gm_id8 = gm8 / id8
let cx = 1p + cgg10 + cgg11 + cdd8
set gm10 = $&gm10
set gm8 = $&gm8
set gm_id10 = $&gm_id10
set gm_id8 = $&gm_id8
set vsd10 = $&vsd10
set vsd8 = $&vsd8
set vdsat10 = $&vdsat10
set vdsat8 = $&vdsat8
set cx = $&cx

* Sweep the transimpedance at X
ac dec 200 1k 10g
let transimpedance = mag(v(x))
meas ac z_low find transimpedance at = 1k
let z_half = z_low / sqrt(2)
meas ac f_3db when transimpedance = z_half

* Extract the node admittance
* The source pulls current out of X, so the admittance is -1/v(x).
let admittance = -1 / v(x)
let conductance = real(admittance)
let susceptance = imag(admittance)
meas ac y_real find conductance at = 1k
meas ac y_imag find susceptance at = 1meg
let c_effective = y_imag / (2 * pi * 1e6)
let f_gm10 = $gm10 / (2 * pi * $cx)
let f_gm8 = $gm8 / (2 * pi * $cx)
let f_node = y_real / (2 * pi * c_effective)
let ratio_3db_gm10 = f_3db / f_gm10
let ratio_3db_gm8 = f_3db / f_gm8
let ratio_g_node_gm10 = y_real / $gm10

* Print the figures
echo "gm_id10 = $gm_id10"
echo "gm_id8 = $gm_id8"
echo "vsd10 = $vsd10"
echo "vdsat10 = $vdsat10"
echo "vsd8 = $vsd8"
echo "vdsat8 = $vdsat8"
echo "gm10 = $gm10"
echo "gm8 = $gm8"
echo "cx = $cx"
echo "f_3db = $&f_3db"
echo "f_gm10 = $&f_gm10"
echo "f_gm8 = $&f_gm8"
echo "ratio_3db_gm10 = $&ratio_3db_gm10"
echo "ratio_3db_gm8 = $&ratio_3db_gm8"
echo "g_node = $&y_real"
echo "ratio_g_node_gm10 = $&ratio_g_node_gm10"
echo "c_effective = $&c_effective"
echo "f_node = $&f_node"
.endc

.end
