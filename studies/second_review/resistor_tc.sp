Temperature drift of res_xhigh_po
.lib models/sky130.lib.spice tt
.temp 27

* Drive 1 V across the resistor
vdrive top 0 1
xr1 top 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=20

.control
* Set the kit's body coefficients at 2000 ohm/sq
set tc1 = -2.47e-3
set tc2 = 2.7e-6

* Step the temperature
* Use option temp inside the loop because .temp holds only one value per run.
foreach temperature -40 27 125
  option temp = $temperature
  op
  let resistance = 1 / abs(i(vdrive))
  echo "step: T = $temperature C gives $&resistance ohm"
  if $temperature = -40
    set r_sim_cold = $&resistance
  end
  if $temperature = 27
    set r_sim_room = $&resistance
  end
  if $temperature = 125
    set r_sim_hot = $&resistance
  end
end

* Apply the coefficients from 27 C
let r_kit_cold = $r_sim_room * (1 + $tc1 * (-67) + $tc2 * 67^2)
let r_kit_hot = $r_sim_room * (1 + $tc1 * 98 + $tc2 * 98^2)
let ratio_cold = r_kit_cold / $r_sim_cold
let ratio_hot = r_kit_hot / $r_sim_hot
let drift_cold = $r_sim_cold / $r_sim_room - 1
let drift_hot = $r_sim_hot / $r_sim_room - 1

* Print the figures
echo "r_sim_cold = $r_sim_cold"
echo "r_sim_room = $r_sim_room"
echo "r_sim_hot = $r_sim_hot"
echo "drift_sim_cold = $&drift_cold"
echo "drift_sim_hot = $&drift_hot"
echo "tc1 = $tc1"
echo "tc2 = $tc2"
echo "r_kit_cold = $&r_kit_cold"
echo "r_kit_hot = $&r_kit_hot"
echo "ratio_cold = $&ratio_cold"
echo "ratio_hot = $&ratio_hot"
.endc

.end
