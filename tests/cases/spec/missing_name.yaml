kit: sky130A
supply:
  min_v: 1.6
  max_v: 1.8
temperature:
  min_c: -40
  max_c: 125
vref_v: 0.6
current:
  pnp_ua: 1.5
  budget_ua: 25
n: 8
resistor: res_high_po
