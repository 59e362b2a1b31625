* unit strips of high_po and xhigh_po over temperature
.include build/studies/models.spice

x1 high 0 0 sky130_fd_pr__res_high_po_0p69 l=60
x2 xhigh 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=60
v1 high 0 1
v2 xhigh 0 1

.control
foreach t -40 27 125
  set temp = $t
  op
  let r_high = 1 / (-i(v1))
  let r_xhigh = 1 / (-i(v2))
  echo "temp = $t r_high_ohm = $&r_high r_xhigh_ohm = $&r_xhigh"
end
.endc
.end
