* eldref_bgr line regulation over the supply window
vdd vdd 0 {vdd}
vpd pd 0 0
xdut vdd 0 vref pd eldref_bgr
cl vref 0 1p

.control
* each point is found by a power-up transient, as in the temp bench
optran 0 0 0 0.5u 100u 10u
dc vdd 1.4 1.95 0.01

let dvref_mv = (vecmax(v(vref)) - vecmin(v(vref))) * 1e3
echo "dvref_mv = $&dvref_mv"
.endc
.end
