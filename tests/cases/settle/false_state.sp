* false state, settled at 0.075 V within 1 us
vref vref 0 pwl(0 0 1u 0.075)
rload vref 0 100k
.control
set wr_singlescale
set wr_vecnames
tran 0.1u 200u
wrdata vref.data v(vref)
.endc
.end
