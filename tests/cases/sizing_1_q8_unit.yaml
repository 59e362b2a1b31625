cell: eldref_bgr
pnp:
  device: sky130_fd_pr__pnp_05v5_W3p40L3p40
  n: 1
  q1_units: 1
  q8_units: 1
  reference_units: 1
  dummy_units: 22
  pitch_um: 6.44
