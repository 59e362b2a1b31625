* slow rise from below, entering the band through its lower edge at 29.6 us
vref vref 0 pwl(0 0 10u 0.3 30u 0.6)
rload vref 0 100k
.control
set wr_singlescale
set wr_vecnames
tran 0.1u 200u
wrdata vref.data v(vref)
.endc
.end
