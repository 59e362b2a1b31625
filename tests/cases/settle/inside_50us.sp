* settles at 0.6 V, entering the 1 % band at 49.9 us
vref vref 0 pwl(0 0 10u 0.3 49.8u 0.588 50u 0.6)
rload vref 0 100k
.control
set wr_singlescale
set wr_vecnames
tran 0.1u 200u
wrdata vref.data v(vref)
.endc
.end
