.subckt monswap padp padn swap outp outn vdd vss

* SWAP DRIVE
Ninv_n swapb swap vss vss nmos_lvt l=20n nfin=1    ; static level, minimum size
Ninv_p swapb swap vdd vdd pmos_lvt l=20n nfin=1    ; static level, minimum size
Cw_swapb swapb vss {0.15f*cfactor*wirescale}

* STRAIGHT PATH
* Transmission gates, because the pads run from 0.3 V to 0.6 V across the corners. The PMOS
* carries the high half and the NMOS the low half, so neither needs a boosted gate.
Nstr_pn padp swapb outp vss nmos_slvt l=20n nfin=12    ; a few hundred ohms against the 3k series resistor
Nstr_pp padp swap outp vdd pmos_slvt l=20n nfin=12     ; a few hundred ohms against the 3k series resistor
Nstr_nn padn swapb outn vss nmos_slvt l=20n nfin=12
Nstr_np padn swap outn vdd pmos_slvt l=20n nfin=12

* CROSSED PATH
Ncrs_pn padn swap outp vss nmos_slvt l=20n nfin=12
Ncrs_pp padn swapb outp vdd pmos_slvt l=20n nfin=12
Ncrs_nn padp swap outn vss nmos_slvt l=20n nfin=12
Ncrs_np padp swapb outn vdd pmos_slvt l=20n nfin=12

.ends monswap
