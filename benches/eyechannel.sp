* Llavo eye model, one line from the driver's current to the bench receiver
.include corner.spice
.include cells.spice
.include levels.spice

* NEAR END
* The driver's current enters the node that its load and pad share with the line.
Idrv 0 txp dc 0 ac 1
Rload txp 0 {50*rfactor}
Xpadp txp 0 pad
Cw_txp txp 0 {0.15f*cfactor*wirescale}

* LINE AND RECEIVER
* The centre tap is an AC ground for the differential signal.
Xch txp rxp 0 channel
Xpadr rxp 0 pad
Rterm rxp 0 50

.control
ac lin 2001 0 100g
wrdata eyechannel.dat v(rxp) v(txp)
.endc
.end
