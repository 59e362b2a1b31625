* eldref_bgr output noise density at 1 kHz
vdd vdd 0 {vdd}
vpd pd 0 0
xdut vdd 0 vref pd eldref_bgr
cl vref 0 1p

.control
* Operating point from a power-up transient, as in the temp bench, but integrated by gear.
* The end of a trapezoidal transient need not be a DC solution, and in a trial with larger
* fold sources it left the base current of Q1 14 times too high, which the noise analysis takes
* for its flicker and shot noise.
option method=gear noinit
optran 0 0 0 0.5u 100u 10u

* hold
* The pseudo-transient's end is held for 10 us as a transient, as in the psrr bench, and the
* noise analysis then solves the same pseudo-transient again.
tran 1u 10u
let vref_move = vecmax(v(vref)) - vecmin(v(vref))

option keepopinfo

* ngspice refuses a noise input source without an AC value
alter @vdd[acmag] = 1
noise v(vref) vdd lin 1 1k 1k

* The noise operating point is kept as plot op1, and the figure is printed only when that
* point is the running and settled state and the density is a positive number, so a run in the
* zero-current or high state fails for want of its figure instead of passing with a low one.
let supply = @vdd[dc]
let vdd_op = op1.v(vdd)
let vref_op = op1.v(vref)
let vdd_error = abs(vdd_op - supply)
let vref_move = tran1.vref_move
let vn_1k_uv = onoise_spectrum * 1e6
if vdd_error < 1e-3 and vref_op > 0.5 and vref_op < 0.7 and vref_move < 10e-6 and vn_1k_uv > 0
  echo "vn_1k_uv = $&vn_1k_uv"
else
  echo "no noise figure: VDD at $&vdd_op V and VREF at $&vref_op V at the noise operating point, VREF moving by $&vref_move V in the hold, density $&vn_1k_uv uV/rtHz"
end
.endc
.end
