* eldref_bgr temperature coefficient, box method
vdd vdd 0 {vdd}
vpd pd 0 0
xdut vdd 0 vref pd eldref_bgr
cl vref 0 1p

.control
* ngspice solves each point of this sweep afresh, not from the point before, and gmin stepping
* may settle in the false high state, so every point is found by a power-up transient instead.
* The transient is integrated by gear, because the end of a trapezoidal one need not be a DC
* solution: at ff, -40 C and 1.95 V it left the supply current 7% high. The transient stops at
* 60 us, which leaves 24 us beyond the slowest ramp start-up of the start-up bench.
option method=gear
optran 0 0 0 0.5u 60u 10u
dc temp -40 125 5

let spread = vecmax(v(vref)) - vecmin(v(vref))
let tc_ppm = spread / 0.6 / 165 * 1e6
echo "tc_ppm = $&tc_ppm"
.endc
.end
