Bias resistors at one library section
.lib %(models)s/sky130.lib.spice %(section)s

* Drive 1 V across each resistor with its substrate at ground
vxhigh xhigh_top 0 1
xxhigh xhigh_top 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=%(xhigh_length)s
vnd nd_top 0 1
xnd nd_top 0 0 sky130_fd_pr__res_generic_nd l=%(nd_length)s w=%(nd_width)s

.control
set numdgt=10

* Step the temperature
* Use option temp inside the loop, because .temp holds one value a run.
foreach temperature %(temperatures)s
  option temp = $temperature
  op
  let xhigh = 1 / abs(i(vxhigh))
  let nd = 1 / abs(i(vnd))
  echo "temperature = $temperature"
  print xhigh nd
end
.endc

.end
