.subckt qdxor a b y vdd vss
* An XNOR gate and an output inverter. Without the inverter the gate's own 5k of output
* resistance against the 10k of the RC kept the pulses from the rails. Every edge must stay well
* under the 40 ps pulse at slow, since a pulse that does not reach the rail grows in area faster
* than in width, which raised the gain at slow to 1.8 times 4 vdd / T with 2-fin stacks.
Ninv_an ab a vss vss nmos_lvt l=20n nfin=2
Ninv_ap ab a vdd vdd pmos_lvt l=20n nfin=2
Ninv_bn bb b vss vss nmos_lvt l=20n nfin=2
Ninv_bp bb b vdd vdd pmos_lvt l=20n nfin=2
Nn_a yb a m1 vss nmos_lvt l=20n nfin=4
Nn_bb m1 bb vss vss nmos_lvt l=20n nfin=4
Nn_ab yb ab m2 vss nmos_lvt l=20n nfin=4
Nn_b m2 b vss vss nmos_lvt l=20n nfin=4
Np_a k a vdd vdd pmos_lvt l=20n nfin=4
Np_bb k bb vdd vdd pmos_lvt l=20n nfin=4
Np_ab yb ab k vdd pmos_lvt l=20n nfin=4
Np_b yb b k vdd pmos_lvt l=20n nfin=4
Nout_n y yb vss vss nmos_lvt l=20n nfin=4    ; about 1.5k, small against the 10k of the RC
Nout_p y yb vdd vdd pmos_lvt l=20n nfin=4    ; about 1.5k, small against the 10k of the RC
Cw_ab ab vss {0.15f*cfactor*wirescale}
Cw_bb bb vss {0.15f*cfactor*wirescale}
Cw_m1 m1 vss {0.15f*cfactor*wirescale}
Cw_m2 m2 vss {0.15f*cfactor*wirescale}
Cw_k k vss {0.15f*cfactor*wirescale}
Cw_yb yb vss {0.15f*cfactor*wirescale}
.ends qdxor

.subckt quaddet ck0 ck90 ck180 ck270 swap clk out vdd vss dvtp=0 dvtn=0

* XORS
* Each phase drives input a of one gate and input b of another, so all four carry the same load.
* xw02 and xw13 take their inputs in the same roles, so their edge delays cancel in the comparison.
Xw02 ck0 ck90 w02 vdd vss qdxor    ; high for w0 and w2
Xw13 ck90 ck180 w13 vdd vss qdxor    ; high for w1 and w3
Xdummy1 ck180 ck270 y1 vdd vss qdxor    ; load only
Xdummy2 ck270 ck0 y2 vdd vss qdxor    ; load only
Cw_w02 w02 vss {0.15f*cfactor*wirescale}
Cw_w13 w13 vss {0.15f*cfactor*wirescale}
Cw_y1 y1 vss {0.15f*cfactor*wirescale}
Cw_y2 y2 vss {0.15f*cfactor*wirescale}

* AVERAGE AND DECISION
* The same RC, swap and sa as the duty detector, from its own netlist.
Xavg w02 w13 swap clk out vdd vss dutydet dvtp={dvtp} dvtn={dvtn}

.ends quaddet
