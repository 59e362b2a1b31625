* a stand-in core whose VREF follows temperature and supply in straight lines, for the bench checks
.subckt eldref_bgr VDD VSS VREF PD
bref level VSS v = @LEVEL@ + @TEMPCO@ * (temper - 27) + @LINE@ * (v(VDD, VSS) - 1.8)
rout level VREF 1k
rload VDD VSS 180k
rpd PD VSS 1meg
.ends
