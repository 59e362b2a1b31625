* eldref_bgr line regulation over the supply window
vdd vdd 0 {vdd}
vpd pd 0 0
xdut vdd 0 vref pd eldref_bgr
cl vref 0 1p

.control
* Each point is found by a power-up transient integrated by gear, as in the temp bench. Twelve
* points keep the run short, because each transient costs about as much as a whole plain sweep.
option method=gear
optran 0 0 0 0.5u 60u 10u
dc vdd 1.4 1.95 0.05

* every point checked as in the temp bench, VDD against the swept value
let vdd_error = vecmax(abs(v(vdd) - "v-sweep"))
let vref_low = vecmin(v(vref))
let vref_high = vecmax(v(vref))
if vdd_error < 1e-3 and vref_low > 0.5 and vref_high < 0.7
  let dvref_mv = (vref_high - vref_low) * 1e3
  echo "dvref_mv = $&dvref_mv"
else
  echo "no line figure: VDD is up to $&vdd_error V off the swept value, VREF runs from $&vref_low V to $&vref_high V"
end
.endc
.end
