* a linear loop of three real poles in the shape of eldref_bgr, for the loop bench's tests
.model exact_nmos nmos level=1 vto=0.2 kp=1e-4 lambda=0 gamma=0

* output pole of 1 kHz, 1 uS into 100 Mohm, inputs through followers of gain 1
* The followers' bias currents are voltage-controlled, because optran does not bring
* independent current sources up to their value.
.subckt eldref_opamp VDD VSS INP INN OUT NB
vone one VSS 1
mp VDD INP sp VSS exact_nmos W=10 L=1
gp sp VSS one VSS 10u
mn VDD INN sn VSS exact_nmos W=10 L=1
gn sn VSS one VSS 10u
gout VSS OUT sp sn 1u
rout OUT VSS 100meg
cout OUT VSS @OUTPUT_CAP@
.ends

* follower on MG, then poles of 2 MHz and 20 MHz
.subckt eldref_bgr VDD VSS VREF PD
XOP VDD VSS VB VA MG NB eldref_opamp
vnb NB VSS 0
gshunt MG VSS MG VSS @SHUNT@
vone one VSS 1
mf VDD MG s VSS exact_nmos W=10 L=1
gf s VSS one VSS 10u
vlevel level VSS 0.4
g2 VSS n2 s level 10u
r2 n2 VSS 1meg
c2 n2 VSS 79.5775f
g3 n3 VSS n2 VSS @STAGE@
r3 n3 VSS 1meg
c3 n3 VSS 7.95775f
voffset offset VSS @OFFSET@
evb VB offset n3 VSS 1
va VA VSS 0.6
evref VREF creep_part VB VSS @SCALE@

* creep settles 0.38 mV towards its final value with a time constant of 0.25 ms and moves VREF
* by drift times its distance from there, so that VREF still creeps at the end of the
* pseudo-transient but sits at the held decks' point at DC. The charging source is behavioural,
* because optran ramps every independent source.
bcharge charge VSS v = 1
rcharge charge creep 2.63058meg
rshunt creep VSS 1k
ccreep creep VSS 250.095n
vfinal final VSS 0.38m
ecreep creep_part VSS creep final @DRIFT@
.ends
