* eldref_bgr operating point
vdd vdd 0 1.8
xq1 0 0 e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
.temp 27
.op
.end
