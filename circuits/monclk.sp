* PHASE SELECT DECODE
* One-hot lines from ph, with complements. Line j enables phase j on the a side and phase j+1
* on the b side.
.subckt monclk_dec ph1 ph0 sel3 sel2 sel1 sel0 selb3 selb2 selb1 selb0 vdd vss
NPi1 ph1b ph1 vdd vdd pmos_rvt l=20n nfin=1
NNi1 ph1b ph1 vss vss nmos_rvt l=20n nfin=1
NPi0 ph0b ph0 vdd vdd pmos_rvt l=20n nfin=1
NNi0 ph0b ph0 vss vss nmos_rvt l=20n nfin=1
Xn0 ph1b ph0b selb0 vdd vss monclk_nand
Xn1 ph1b ph0 selb1 vdd vss monclk_nand
Xn2 ph1 ph0b selb2 vdd vss monclk_nand
Xn3 ph1 ph0 selb3 vdd vss monclk_nand
NPs0 sel0 selb0 vdd vdd pmos_rvt l=20n nfin=1
NNs0 sel0 selb0 vss vss nmos_rvt l=20n nfin=1
NPs1 sel1 selb1 vdd vdd pmos_rvt l=20n nfin=1
NNs1 sel1 selb1 vss vss nmos_rvt l=20n nfin=1
NPs2 sel2 selb2 vdd vdd pmos_rvt l=20n nfin=1
NNs2 sel2 selb2 vss vss nmos_rvt l=20n nfin=1
NPs3 sel3 selb3 vdd vdd pmos_rvt l=20n nfin=1
NNs3 sel3 selb3 vss vss nmos_rvt l=20n nfin=1
Cw_ph1b ph1b vss {0.15f*cfactor*wirescale}
Cw_ph0b ph0b vss {0.15f*cfactor*wirescale}
.ends monclk_dec

.subckt monclk_nand a b y vdd vss
NPa y a vdd vdd pmos_rvt l=20n nfin=1
NPb y b vdd vdd pmos_rvt l=20n nfin=1
NNa y a m vss nmos_rvt l=20n nfin=1
NNb m b vss vss nmos_rvt l=20n nfin=1
Cw_m m vss {0.15f*cfactor*wirescale}
.ends monclk_nand

* TRI-STATE INVERTER
* The phase drives the outer devices, so a disabled gate still swings its inner nodes and
* loads the phase as an enabled one does.
.subckt monclk_tri in en enb out vdd vss nf=2 pf=2
NPd pm in vdd vdd pmos_lvt l=20n nfin={pf}
NPe out enb pm vdd pmos_lvt l=20n nfin={pf}
NNe out en nm vss nmos_lvt l=20n nfin={nf}
NNd nm in vss vss nmos_lvt l=20n nfin={nf}
Cw_pm pm vss {0.15f*cfactor*wirescale}
Cw_nm nm vss {0.15f*cfactor*wirescale}
.ends monclk_tri

.subckt monclk ck0 ck90 ck180 ck270 ph1 ph0 clk vdd vss

* DECODE
Xdec ph1 ph0 s3 s2 s1 s0 sb3 sb2 sb1 sb0 vdd vss monclk_dec

* SELECT AND INTERPOLATE
* Phase ph on the a side and phase ph+1 on the b side drive one node, weighted 4 to 3. The
* weights and the total drive set where the edge lands, since the two sides fight while only
* one phase is high. With the buffer and the sa's own delay the sample then falls half a UI
* after the slot opens at the pad. Every phase drives one a gate and one b gate, whatever ph is.
* The clk fall is set by the a-side PMOS against the b-side NMOS alone, so the a-side PMOS is
* widened to 6 fins to bring the clk high time from 94 ps to 85 ps at slow. A longer low time
* lets the sa finish its precharge and gives the deserialiser's falling-edge path more room.
Xa0 ck0 s0 sb0 mix vdd vss monclk_tri nf=4 pf=6    ; four parts phase ph, wide PMOS for duty
Xa1 ck90 s1 sb1 mix vdd vss monclk_tri nf=4 pf=6    ; four parts phase ph, wide PMOS for duty
Xa2 ck180 s2 sb2 mix vdd vss monclk_tri nf=4 pf=6    ; four parts phase ph, wide PMOS for duty
Xa3 ck270 s3 sb3 mix vdd vss monclk_tri nf=4 pf=6    ; four parts phase ph, wide PMOS for duty
Xb0 ck0 s3 sb3 mix vdd vss monclk_tri nf=3 pf=3    ; three parts phase ph+1
Xb1 ck90 s0 sb0 mix vdd vss monclk_tri nf=3 pf=3    ; three parts phase ph+1
Xb2 ck180 s1 sb1 mix vdd vss monclk_tri nf=3 pf=3    ; three parts phase ph+1
Xb3 ck270 s2 sb2 mix vdd vss monclk_tri nf=3 pf=3    ; three parts phase ph+1

* CLOCK BUFFER
NPb1 mb mix vdd vdd pmos_lvt l=20n nfin=2
NNb1 mb mix vss vss nmos_lvt l=20n nfin=2
NPb2 clkb mb vdd vdd pmos_lvt l=20n nfin=5
NNb2 clkb mb vss vss nmos_lvt l=20n nfin=4
NPb3 clk clkb vdd vdd pmos_lvt l=20n nfin=12
NNb3 clk clkb vss vss nmos_lvt l=20n nfin=10

* WIRE LOADS
Cw_s0 s0 vss {0.15f*cfactor*wirescale}
Cw_s1 s1 vss {0.15f*cfactor*wirescale}
Cw_s2 s2 vss {0.15f*cfactor*wirescale}
Cw_s3 s3 vss {0.15f*cfactor*wirescale}
Cw_sb0 sb0 vss {0.15f*cfactor*wirescale}
Cw_sb1 sb1 vss {0.15f*cfactor*wirescale}
Cw_sb2 sb2 vss {0.15f*cfactor*wirescale}
Cw_sb3 sb3 vss {0.15f*cfactor*wirescale}
Cw_mix mix vss {0.15f*cfactor*wirescale}
Cw_mb mb vss {0.15f*cfactor*wirescale}
Cw_clkb clkb vss {0.15f*cfactor*wirescale}
.ends monclk
