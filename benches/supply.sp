* eldref_bgr supply current, powered down and running
vdd vdd 0 {vdd}
vpd pd 0 0
xdut vdd 0 vref pd eldref_bgr
cl vref 0 1p

.control
* power-down
* Plain operating point with the transient fallback off: the powered-down nodes move by leakage
* and never settle within a transient op. This point comes first because a ramped op leaves the
* sources of every later plain op at zero.
optran 1 1 1 0 1u 0
alter vpd dc = 1.8
op
let supply = @vdd[dc]
let vdd_pd = v(vdd)
let vdd_error = abs(vdd_pd - supply)
let idd_pd_ua = -i(vdd) * 1e6
let vref_pd_mv = v(vref) * 1e3
if vdd_error < 1e-3
  echo "idd_pd_ua = $&idd_pd_ua"
  echo "vref_pd_mv = $&vref_pd_mv"
else
  echo "no power-down figures: VDD at $&vdd_pd V against $&supply V"
end

* running
* A plain operating point can settle in the false high state, so this one comes from a power-up
* transient with a 10 us supply ramp, integrated by gear as in the temp bench. The transient's
* end is then held for 10 us, because a pseudo-transient cut short keeps a core that is still
* starting as its operating point.
alter vpd dc = 0
option method=gear noinit
optran 0 0 0 0.5u 100u 10u
tran 1u 10u
let supply = @vdd[dc]
let vdd_run = v(vdd)[0]
let vref_run = v(vref)[0]
let vref_move = vecmax(v(vref)) - vecmin(v(vref))
let vdd_error = abs(vdd_run - supply)
let idd_ua = -i(vdd)[0] * 1e6
if vdd_error < 1e-3 and vref_run > 0.5 and vref_run < 0.7 and vref_move < 10e-6
  echo "idd_ua = $&idd_ua"
else
  echo "no supply figure: VDD at $&vdd_run V and VREF at $&vref_run V, VREF moving by $&vref_move V in the hold, supply current $&idd_ua uA"
end
.endc
.end
