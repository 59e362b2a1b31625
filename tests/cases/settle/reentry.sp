* enters the band at 9.9 us, leaves it at 30.6 us and enters again at 33.4 us
vref vref 0 pwl(0 0 10u 0.6 30u 0.6 32u 0.62 34u 0.6)
rload vref 0 100k
.control
set wr_singlescale
set wr_vecnames
tran 0.1u 200u
wrdata vref.data v(vref)
.endc
.end
