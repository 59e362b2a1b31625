* eldref_bgr supply rejection at 1 kHz
vdd vdd 0 {vdd}
vpd pd 0 0
xdut vdd 0 vref pd eldref_bgr
cl vref 0 1p

.control
* operating point from a power-up transient integrated by gear, as in the temp bench
option method=gear
optran 0 0 0 0.5u 100u 10u
alter @vdd[acmag] = 1
ac lin 1 1k 1k

let psrr_1k_db = -db(v(vref))
echo "psrr_1k_db = $&psrr_1k_db"
.endc
.end
