* eldref_bgr line regulation over the supply window
vdd vdd 0 {vdd}
vpd pd 0 0
xdut vdd 0 vref pd eldref_bgr
cl vref 0 1p

.control
* Each point is found by a power-up transient integrated by gear, as in the temp bench. Twelve
* points keep the run short, because each transient costs about as much as a whole plain sweep.
option method=gear noinit
optran 0 0 0 0.5u 60u 10u

* The supplies are listed rather than stepped, so that the last point is the top supply as
* written. A dc sweep whose step is rounded in print can stop one point short of the top.
* Each point's operating point is held for 10 us as a transient, whose first sample is that
* point, because a pseudo-transient cut short keeps a core that is still starting. The results
* are kept in the constants plot, because each transient opens a plot of its own.
setplot const
set supplies = ( 1.4 1.45 1.5 1.55 1.6 1.65 1.7 1.75 1.8 1.85 1.9 1.95 )
compose vdd_set values $supplies
let vdd_point = vdd_set * 0
let vref_point = vdd_set * 0
let move_point = vdd_set * 0
let point = 0
foreach supply $supplies
  alter vdd dc = $supply
  tran 1u 10u
  let vdd_point[point] = v(vdd)[0]
  let vref_point[point] = v(vref)[0]
  let move_point[point] = vecmax(v(vref)) - vecmin(v(vref))
  let point = point + 1
end

* every point checked as in the temp bench, VDD against its set value
let vdd_error = vecmax(abs(vdd_point - vdd_set))
let vref_low = vecmin(vref_point)
let vref_high = vecmax(vref_point)
let vref_move = vecmax(move_point)
if vdd_error < 1e-3 and vref_low > 0.5 and vref_high < 0.7 and vref_move < 10e-6
  let dvref_mv = (vref_high - vref_low) * 1e3
  echo "dvref_mv = $&dvref_mv"
else
  echo "no line figure: VDD is up to $&vdd_error V off its set value, VREF runs from $&vref_low V to $&vref_high V and moves by up to $&vref_move V in a hold"
end
.endc
.end
