* overshoot to 1.4 V, entering the band through its upper edge at 29.85 us
vref vref 0 pwl(0 0 10u 1.4 30u 0.6)
rload vref 0 100k
.control
set wr_singlescale
set wr_vecnames
tran 0.1u 200u
wrdata vref.data v(vref)
.endc
.end
