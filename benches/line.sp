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

let dvref_mv = (vecmax(v(vref)) - vecmin(v(vref))) * 1e3
echo "dvref_mv = $&dvref_mv"
.endc
.end
