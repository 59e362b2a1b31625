* eldref_bgr output voltage after a supply ramp
vdd vdd 0 {vdd}
vpd pd 0 0
xdut vdd 0 vref pd eldref_bgr
cl vref 0 1p

.control
* ramp the supply from zero, since a plain operating point can settle in the false high state
let supply = @vdd[dc]
alter @vdd[pwl] = [ 0 0 10u $&supply ]
tran 0.1u 150u uic

let vref_v = v(vref)[length(v(vref)) - 1]
echo "vref_v = $&vref_v"
.endc
.end
