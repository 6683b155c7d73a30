ota_fc output swing from the open-loop transfer curve

* Differential input around vicm, swept in open loop with no servo
vdd vdd 0 {vdd}
vcm cm 0 {vicm}
vid diff 0 0
einp inp cm diff 0 0.5
einn inn cm diff 0 -0.5
xdut vdd 0 inp inn out ota_fc

.control
* Find the input window in which the gain of a coarse sweep passes a twentieth of its peak
dc vid -20m 20m 50u
let coarse = abs(deriv(v(out)))
let index = vector(length(coarse))
let inside = coarse ge vecmax(coarse) / 20
let first = vecmin(index + length(coarse) * (1 - inside))
let last = vecmax(index * inside)
let window = (first gt 0) * (last lt length(coarse) - 1)
if window
  let start = v(diff)[first - 1]
  let stop = v(diff)[last + 1]

  * Sweep that window in fine steps and take the gain as the derivative of the transfer curve
  dc vid $&start $&stop 1u
  let gain = abs(deriv(v(out)))
  let half = vecmax(gain) / 2
  let index = vector(length(gain))
  let peak = vecmax(index * (gain eq vecmax(gain)))
  let below = vecmax(index * (gain lt half) * (index lt peak))
  let above = vecmin(index + length(gain) * ((gain ge half) + (index le peak)))
  let bounded = (below gt 0) * (above lt length(gain))
else
  let bounded = 0
end

* Report the output range of the run above half the peak gain, around the peak
if bounded
  let low = below + 1
  let high = above - 1
  let swing_v = abs(v(out)[high] - v(out)[low])
  let swing_low_v = v(out)[low]
  let swing_high_v = v(out)[high]
  if swing_low_v gt swing_high_v
    let swing_low_v = v(out)[high]
    let swing_high_v = v(out)[low]
  end
  let peak_gain_db = db(vecmax(gain))
  print swing_v swing_low_v swing_high_v peak_gain_db
else
  echo "swing: the gain stays above half its peak at an end of the sweep"
end
.endc

.end
