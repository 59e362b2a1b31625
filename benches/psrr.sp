* eldref_bgr supply rejection at 1 kHz
vdd vdd 0 {vdd}
vpd pd 0 0
xdut vdd 0 vref pd eldref_bgr
cl vref 0 1p

.control
* operating point from a power-up transient integrated by gear, as in the temp bench
option method=gear noinit
optran 0 0 0 0.5u 100u 10u

* hold
* The pseudo-transient's end is kept as the operating point whether or not the core has
* settled there, so that point is held for 10 us as a transient first. The ac analysis then
* solves the same pseudo-transient again.
tran 1u 10u
let vref_move = vecmax(v(vref)) - vecmin(v(vref))

option keepopinfo
alter @vdd[acmag] = 1
ac lin 1 1k 1k

* The ac operating point is kept as plot op1. A pseudo-transient cut short leaves VREF low
* there with a plausible rejection, or still moving with a rejection a few dB off, so the
* figure is printed only at a running and settled state.
let supply = @vdd[dc]
let vdd_op = op1.v(vdd)
let vref_op = op1.v(vref)
let vdd_error = abs(vdd_op - supply)
let vref_move = tran1.vref_move
let psrr_1k_db = -db(v(vref))
if vdd_error < 1e-3 and vref_op > 0.5 and vref_op < 0.7 and vref_move < 10e-6
  echo "psrr_1k_db = $&psrr_1k_db"
else
  echo "no psrr figure: VDD at $&vdd_op V and VREF at $&vref_op V at the ac operating point, VREF moving by $&vref_move V in the hold, rejection $&psrr_1k_db dB"
end
.endc
.end
