* eldref_bgr temperature coefficient, box method
vdd vdd 0 {vdd}
vpd pd 0 0
xdut vdd 0 vref pd eldref_bgr
cl vref 0 1p

.control
* A dc sweep of temperature solves each point afresh, not from the point before, and gmin
* stepping may settle in the false high state, so every point is found by a power-up transient
* instead. The transient is integrated by gear, because the end of a trapezoidal one need not be
* a DC solution: at ff, -40 C and 1.95 V it left the supply current 7% high. The transient stops
* at 60 us, which leaves 24 us beyond the slowest ramp start-up of the start-up bench.
option method=gear noinit
optran 0 0 0 0.5u 60u 10u

* The temperatures are listed, as the line bench lists its supplies, so that the last point is
* the top of the range as written. Each point's operating point is held for 10 us as a
* transient, whose first sample is that point, because a pseudo-transient cut short keeps a
* core that is still starting.
setplot const
set temperatures = ( -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125 )

* The points are counted one by one, because compose reads "-40 -35" as one difference, and
* ngspice writes past the end of a vector that is too short without a word.
let count = 0
foreach temperature $temperatures
  let count = count + 1
end
let temp_point = vector(count) * 0
let vdd_point = vector(count) * 0
let vref_point = vector(count) * 0
let move_point = vector(count) * 0
let point = 0
foreach temperature $temperatures
  option temp = $temperature
  tran 1u 10u
  let temp_point[point] = $temperature
  let vdd_point[point] = v(vdd)[0]
  let vref_point[point] = v(vref)[0]
  let move_point[point] = vecmax(v(vref)) - vecmin(v(vref))
  let point = point + 1
end

* A pseudo-transient that fails leaves its point at the zero state, with VDD at 0 V, and the
* list goes on. The figure is printed only when every point has VDD at its set value and a
* running, settled VREF, so a dead or unsettled point fails the row for want of a figure.
let supply = @vdd[dc]
let vdd_error = vecmax(abs(vdd_point - supply))
let vref_low = vecmin(vref_point)
let vref_high = vecmax(vref_point)
let vref_move = vecmax(move_point)
let span = temp_point[count - 1] - temp_point[0]
if vdd_error < 1e-3 and vref_low > 0.5 and vref_high < 0.7 and vref_move < 10e-6
  let spread = vref_high - vref_low
  let tc_ppm = spread / 0.6 / span * 1e6
  echo "tc_ppm = $&tc_ppm"
else
  echo "no tc figure: VDD is up to $&vdd_error V off its set value, VREF runs from $&vref_low V to $&vref_high V and moves by up to $&vref_move V in a hold"
end
.endc
.end
