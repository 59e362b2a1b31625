* a stand-in core whose VREF follows temperature and supply in straight lines, for the bench checks
.subckt eldref_bgr VDD VSS VREF PD
bref level VSS v = @LEVEL@ + @TEMPCO@ * (temper - 27) + @LINE@ * (v(VDD, VSS) - 1.8) + (@DRIFT@) * v(creep, VSS)
rout level VREF 1k
rload VDD VSS 180k
rpd PD VSS 1meg

* creep charges from 1 V with a time constant of 1 s, so it rises by 10 uV in a hold of 10 us
vcreep charge VSS 1
rcreep charge creep 1meg
ccreep creep VSS 1u
.ends
