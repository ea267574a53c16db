* Llavo eye model, transistor path from the mux inputs to the far end
.include corner.spice
.include cells.spice
.include levels.spice
.option rshunt=1e12
.options klu

.include path.spice

* SOURCES AND DRIVER
.include stimulus.spice

.control
run
let tlast = time[length(time)-1]
echo "last_time = $&tlast"
let padp = v(txp)
let padn = v(txn)
let linep = i(vlinep)
let linen = i(vlinen)
let phase0 = v(p0)
let far = v(rxp) - v(rxn)
wrdata eyestep.dat padp padn linep linen phase0 far
.endc
.end
