ota_fc output swing with the output held at each level

* OUT held at a level that ramps across the supply, by unity feedback through a shift: INN = OUT + vicm - LEV
vdd vdd 0 {vdd}
vcm inp 0 {vicm}
vlev lev 0 pwl(0 0.05 2m {vdd - 0.05})
eshift inn out inp lev 1
xdut vdd 0 inp inn out ota_fc

* Tighten the tolerances, because the gain divides OUT's step by a step of INP - INN of about a microvolt
.options reltol=1e-6 vntol=1e-9 abstol=1e-14

.control
* Ramp the level in a transient, which starts each point from the last one, slowly enough that OUT settles
tran 1u 2m

* Resample on the 1 us grid before taking the gain as a first-order difference, because the short steps that
* ngspice takes where the gain turns sharply leave INP - INN no larger than the solver's residue
linearize
set dpolydegree=1
let gain = abs(deriv(v(out)) / deriv(v(inp) - v(inn)))

* Find the last point under half the peak gain below the peak and the first one above it
let half = vecmax(gain) / 2
let index = vector(length(gain))
let peak = vecmax(index * (gain eq vecmax(gain)))
let below = vecmax(index * (gain lt half) * (index lt peak))
let above = vecmin(index + length(gain) * ((gain ge half) + (index le peak)))
let bounded = (below gt 0) * (above lt length(gain)) * (gain[0] lt half)

* Report the output range around the peak where the gain stays above half its peak, each edge interpolated
if bounded
  let low_step = (half - gain[below]) / (gain[below + 1] - gain[below])
  let high_step = (half - gain[above - 1]) / (gain[above] - gain[above - 1])
  let swing_low_v = v(out)[below] + low_step * (v(out)[below + 1] - v(out)[below])
  let swing_high_v = v(out)[above - 1] + high_step * (v(out)[above] - v(out)[above - 1])
  let swing_v = swing_high_v - swing_low_v
  let peak_gain_db = db(vecmax(gain))
  print swing_v swing_low_v swing_high_v peak_gain_db

  * Write the gain curve for msizer report
  set wr_singlescale
  wrdata swing_curve.txt v(out) gain
else
  echo "swing: the gain stays above half its peak at an end of the sweep"
end
.endc

.end
