Bias resistors at a FET process and a resistor corner
* The kit's library pairs high and low resistors with tt FETs only, so this deck loads the parameter
* files of the process and the resistor corner itself, in the order of the library's sections.
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include %(models)s/continuous/parameters_fet_%(process)s.spice
.include %(models)s/continuous/parameters_res_%(resistor)s.spice
.include %(models)s/continuous/parameters_cap_%(resistor)s.spice
.include %(models)s/continuous/models_global.spice
.include %(models)s/continuous/models_diodes.spice
.include %(models)s/continuous/models_resistors.spice
.include %(models)s/continuous/models_capacitors.spice
.include %(models)s/rescap/sky130_fd_pr__model__res.model.spice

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
