.subckt mux4 dp0 dp1 dp2 dp3 dn0 dn1 dn2 dn3 ck0 ck90 ck180 ck270 outp outn vdd vss

* SLOT PASS DEVICES
* The data-side device takes the earlier phase k-1 and the output-side device the later
* phase k. The middle node then already holds the new bit when the slot opens and shares
* no stale charge onto the output. Super-low-VT devices pass a higher level before the
* restorers take over, which keeps the output crossing high enough for the pre-driver tail.
* A PMOS beside each data-side device, on the complement of its phase, passes the full high
* level into the middle node. The NMOS alone left it near 0.49 V at slow, so the first 1 of a
* burst came out short.
NA0p mp0 ck270 dp0 vss nmos_slvt l=20n nfin=12    ; 25 to 30 ps edges into the pre-driver at typical
NQA0p mp0 ck90 dp0 vdd pmos_slvt l=20n nfin=4    ; +5 mV of far-end eye at slow, 1 fF more on each phase
NB0p outp ck0 mp0 vss nmos_slvt l=20n nfin=12
NA0n mn0 ck270 dn0 vss nmos_slvt l=20n nfin=12
NQA0n mn0 ck90 dn0 vdd pmos_slvt l=20n nfin=4
NB0n outn ck0 mn0 vss nmos_slvt l=20n nfin=12

NA1p mp1 ck0 dp1 vss nmos_slvt l=20n nfin=12
NQA1p mp1 ck180 dp1 vdd pmos_slvt l=20n nfin=4
NB1p outp ck90 mp1 vss nmos_slvt l=20n nfin=12
NA1n mn1 ck0 dn1 vss nmos_slvt l=20n nfin=12
NQA1n mn1 ck180 dn1 vdd pmos_slvt l=20n nfin=4
NB1n outn ck90 mn1 vss nmos_slvt l=20n nfin=12

NA2p mp2 ck90 dp2 vss nmos_slvt l=20n nfin=12
NQA2p mp2 ck270 dp2 vdd pmos_slvt l=20n nfin=4
NB2p outp ck180 mp2 vss nmos_slvt l=20n nfin=12
NA2n mn2 ck90 dn2 vss nmos_slvt l=20n nfin=12
NQA2n mn2 ck270 dn2 vdd pmos_slvt l=20n nfin=4
NB2n outn ck180 mn2 vss nmos_slvt l=20n nfin=12

NA3p mp3 ck180 dp3 vss nmos_slvt l=20n nfin=12
NQA3p mp3 ck0 dp3 vdd pmos_slvt l=20n nfin=4
NB3p outp ck270 mp3 vss nmos_slvt l=20n nfin=12
NA3n mn3 ck180 dn3 vss nmos_slvt l=20n nfin=12
NQA3n mn3 ck0 dn3 vdd pmos_slvt l=20n nfin=4
NB3n outn ck270 mn3 vss nmos_slvt l=20n nfin=12

* RESTORERS
NRp outp outn vdd vdd pmos_slvt l=20n nfin=4    ; sized for the rising edge, the 12-fin stack still wins
NRn outn outp vdd vdd pmos_slvt l=20n nfin=4

* WIRE LOADS
Cw_mp0 mp0 vss {0.15f*cfactor*wirescale}
Cw_mp1 mp1 vss {0.15f*cfactor*wirescale}
Cw_mp2 mp2 vss {0.15f*cfactor*wirescale}
Cw_mp3 mp3 vss {0.15f*cfactor*wirescale}
Cw_mn0 mn0 vss {0.15f*cfactor*wirescale}
Cw_mn1 mn1 vss {0.15f*cfactor*wirescale}
Cw_mn2 mn2 vss {0.15f*cfactor*wirescale}
Cw_mn3 mn3 vss {0.15f*cfactor*wirescale}
.ends mux4
