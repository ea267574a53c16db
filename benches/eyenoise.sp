* Llavo eye model, noise at the sampler input with the driver held in one state
.include corner.spice
.include cells.spice
.include levels.spice
.include path.spice
.option rshunt=1e12

* SOURCES AND DRIVER
.include stimulus.spice

* SOLVER
* The operating point converges only under KLU, and KLU breaks .noise. The first run finds the
* operating point under KLU and prints it, the second starts from it as a nodeset without KLU.
.include solver.spice

.control
if noise_pass > 0
  noise v(rxp,rxn) vnoise dec 5 1meg 100g
  print onoise_total
else
  op
  print all
end
.endc
.end
