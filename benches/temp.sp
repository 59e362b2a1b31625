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

* A pseudo-transient that fails leaves its point at the zero state, with VDD at 0 V, and the
* sweep goes on. The figure is printed only when every point has VDD at its set value and a
* running VREF, so a dead or unsettled point fails the row for want of a figure.
let supply = @vdd[dc]
let vdd_error = vecmax(abs(v(vdd) - supply))
let vref_low = vecmin(v(vref))
let vref_high = vecmax(v(vref))
if vdd_error < 1e-3 and vref_low > 0.5 and vref_high < 0.7
  let spread = vref_high - vref_low
  let tc_ppm = spread / 0.6 / 165 * 1e6
  echo "tc_ppm = $&tc_ppm"
else
  echo "no tc figure: VDD is up to $&vdd_error V off its set value, VREF runs from $&vref_low V to $&vref_high V"
end
.endc
.end
