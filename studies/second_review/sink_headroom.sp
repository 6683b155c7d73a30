Folding sink headroom at ss 125 C
.lib models/sky130.lib.spice ss
.temp 125

.param width_sink = 10

* Bias the sink at VDS = 0.3 V
vdrain drain 0 0.3
vgate gate 0 0.75
xm1 drain gate 0 0 sky130_fd_pr__nfet_01v8 w={width_sink} l=4

.control
* Set the search start and targets
set sink_width = 10
set target_id = 82e-6
set target_gmid = 7.3

* Scale the width until gm/ID = 7.3 falls at 82 uA
repeat 3
  alterparam width_sink = $sink_width
  reset
  save all @m.xm1.msky130_fd_pr__nfet_01v8[gm] @m.xm1.msky130_fd_pr__nfet_01v8[id]
  dc vgate 0.4 1.2 0.001
  let drain_current = @m.xm1.msky130_fd_pr__nfet_01v8[id]
  let gm_id = @m.xm1.msky130_fd_pr__nfet_01v8[gm] / drain_current
  meas dc id_at_target find drain_current when gm_id = $target_gmid
  let next_width = $sink_width * $target_id / id_at_target
  echo "search: w = $sink_width um gives gm/ID = $target_gmid at $&id_at_target A"
  set sink_width = $&next_width
end

* Find the gate voltage for 82 uA at the final width
alterparam width_sink = $sink_width
reset
save all @m.xm1.msky130_fd_pr__nfet_01v8[gm] @m.xm1.msky130_fd_pr__nfet_01v8[id]
dc vgate 0.4 1.2 0.001
let drain_current = @m.xm1.msky130_fd_pr__nfet_01v8[id]
let gm_id = @m.xm1.msky130_fd_pr__nfet_01v8[gm] / drain_current
let gate_voltage = v(gate)
meas dc vgs_bias find gate_voltage when drain_current = $target_id
meas dc gm_id_bias find gm_id when drain_current = $target_id
set vgs_bias = $&vgs_bias
set gm_id_bias = $&gm_id_bias

* Sweep the drain at that gate voltage
alter vgate dc = $vgs_bias
save all @m.xm1.msky130_fd_pr__nfet_01v8[id] @m.xm1.msky130_fd_pr__nfet_01v8[gds] @m.xm1.msky130_fd_pr__nfet_01v8[vdsat]
dc vdrain 0 0.6 0.001
let drain_voltage = v(drain)
let drain_current = @m.xm1.msky130_fd_pr__nfet_01v8[id]
let output_conductance = @m.xm1.msky130_fd_pr__nfet_01v8[gds]
let saturation_voltage = @m.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let last = length(drain_voltage) - 1
let gds_end = output_conductance[last]
let id_end = drain_current[last]
let gds_ratio = output_conductance / gds_end
let id_fraction = drain_current / id_end
meas dc vdsat_bias find saturation_voltage at = 0.3
meas dc id_bias find drain_current at = 0.3
meas dc vds_gds_2x find drain_voltage when gds_ratio = 2 cross = last
meas dc vds_id_95 find drain_voltage when id_fraction = 0.95 cross = last
meas dc id_fraction_0v1 find id_fraction at = 0.1
meas dc gds_ratio_0v1 find gds_ratio at = 0.1

* Print the figures
echo "w_sink_um = $sink_width"
echo "vgs_bias = $vgs_bias"
echo "gm_id_bias = $gm_id_bias"
echo "id_bias = $&id_bias"
echo "vdsat_bias = $&vdsat_bias"
echo "gds_end = $&gds_end"
echo "id_end = $&id_end"
echo "vds_gds_2x = $&vds_gds_2x"
echo "vds_id_95 = $&vds_id_95"
echo "id_fraction_0v1 = $&id_fraction_0v1"
echo "gds_ratio_0v1 = $&gds_ratio_0v1"
.endc

.end
