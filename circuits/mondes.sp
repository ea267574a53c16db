* LATCHES
* Transmission-gate latches as in the divider, transparent while en is high. The r variant is
* forced low while rstn is low.
.subckt mondes_latch d en enb q vdd vss
NNi x en d vss nmos_rvt l=20n nfin=2    ; pass gate, twice the keeper
NPi x enb d vdd pmos_rvt l=20n nfin=2
NPy y x vdd vdd pmos_rvt l=20n nfin=1    ; drives one inverter only
NNy y x vss vss nmos_rvt l=20n nfin=1
NPq q y vdd vdd pmos_rvt l=20n nfin=1    ; one pass gate and a gate or two
NNq q y vss vss nmos_rvt l=20n nfin=1
NNk x enb q vss nmos_rvt l=20n nfin=1    ; keeper gate, minimum
NPk x en q vdd pmos_rvt l=20n nfin=1
Cw_x x vss {0.15f*cfactor*wirescale}
Cw_y y vss {0.15f*cfactor*wirescale}
.ends mondes_latch

.subckt mondes_rlatch d en enb rstn q vdd vss
NNi x en d vss nmos_rvt l=20n nfin=2    ; pass gate, twice the keeper
NPi x enb d vdd pmos_rvt l=20n nfin=2
NPy1 y x vdd vdd pmos_rvt l=20n nfin=1
NPy2 y rstn vdd vdd pmos_rvt l=20n nfin=1
NNy1 y x ny vss nmos_rvt l=20n nfin=2    ; two in series, so wider
NNy2 ny rstn vss vss nmos_rvt l=20n nfin=2
NPq q y vdd vdd pmos_rvt l=20n nfin=1
NNq q y vss vss nmos_rvt l=20n nfin=1
NNk x enb q vss nmos_rvt l=20n nfin=1    ; keeper gate, minimum
NPk x en q vdd pmos_rvt l=20n nfin=1
Cw_x x vss {0.15f*cfactor*wirescale}
Cw_y y vss {0.15f*cfactor*wirescale}
Cw_ny ny vss {0.15f*cfactor*wirescale}
.ends mondes_rlatch

* FLIP-FLOPS
* Rising edge of ck. The falling-edge flip-flop is the same cell with ck and ckb swapped.
.subckt mondes_dff d ck ckb q vdd vss
Xm d ckb ck m vdd vss mondes_latch
Xs m ck ckb q vdd vss mondes_latch
Cw_m m vss {0.15f*cfactor*wirescale}
.ends mondes_dff

.subckt mondes_rdff d ck ckb rstn q vdd vss
Xm d ckb ck rstn m vdd vss mondes_rlatch
Xs m ck ckb rstn q vdd vss mondes_rlatch
Cw_m m vss {0.15f*cfactor*wirescale}
.ends mondes_rdff

* GATES
.subckt mondes_inv a y vdd vss
NP y a vdd vdd pmos_rvt l=20n nfin=1
NN y a vss vss nmos_rvt l=20n nfin=1
.ends mondes_inv

.subckt mondes_nor2 a b y vdd vss
NPa pa a vdd vdd pmos_rvt l=20n nfin=2    ; series pull-up, twice the NMOS
NPb y b pa vdd pmos_rvt l=20n nfin=2
NNa y a vss vss nmos_rvt l=20n nfin=1
NNb y b vss vss nmos_rvt l=20n nfin=1
Cw_pa pa vss {0.15f*cfactor*wirescale}
.ends mondes_nor2

.subckt mondes_nor3 a b c y vdd vss
NPa pa a vdd vdd pmos_rvt l=20n nfin=3    ; three in series
NPb pb b pa vdd pmos_rvt l=20n nfin=3
NPc y c pb vdd pmos_rvt l=20n nfin=3
NNa y a vss vss nmos_rvt l=20n nfin=1
NNb y b vss vss nmos_rvt l=20n nfin=1
NNc y c vss vss nmos_rvt l=20n nfin=1
Cw_pa pa vss {0.15f*cfactor*wirescale}
Cw_pb pb vss {0.15f*cfactor*wirescale}
.ends mondes_nor3

* 2:1 MUX
* y is the complement of a while sel is high and of b while sel is low.
.subckt mondes_mux2 a b sel selb y vdd vss
NNa m sel a vss nmos_rvt l=20n nfin=1
NPa m selb a vdd pmos_rvt l=20n nfin=1
NNb m selb b vss nmos_rvt l=20n nfin=1
NPb m sel b vdd pmos_rvt l=20n nfin=1
NPy y m vdd vdd pmos_rvt l=20n nfin=1
NNy y m vss vss nmos_rvt l=20n nfin=1
Cw_m m vss {0.15f*cfactor*wirescale}
.ends mondes_mux2

.subckt mondes din clk ckdiv4 ph1 ph0 rstn mon3 mon2 mon1 mon0 vdd vss

* CLOCK BUFFERS
NPcb ckb clk vdd vdd pmos_rvt l=20n nfin=3    ; 18 flip-flops and a latch
NNcb ckb clk vss vss nmos_rvt l=20n nfin=3
NPcp ckp ckb vdd vdd pmos_rvt l=20n nfin=3
NNcp ckp ckb vss vss nmos_rvt l=20n nfin=3

* SHIFT REGISTER
* The sa's latch changes din 23 to 42 ps after the rising clk edge, before ckp rises at slow, so a
* flip-flop on ckp alone took the new decision on some seeds and the old one on others. A latch
* open while clk is low holds the previous decision from the rising clk edge, and the first
* flip-flop takes it on ckp. The latch closes on clk itself and on its own lightly loaded inverter,
* since the shared ckb falls too slowly for the 23 ps between clk and a new din.
NPl ckl clk vdd vdd pmos_rvt l=20n nfin=2    ; one latch's pass gate and keeper
NNl ckl clk vss vss nmos_rvt l=20n nfin=2
Xs0l din ckl clk dl vdd vss mondes_latch
Xs0 dl ckp ckb s0 vdd vss mondes_dff
Xs1 s0 ckp ckb s1 vdd vss mondes_dff
Xs2 s1 ckp ckb s2 vdd vss mondes_dff
Xs3 s2 ckp ckb s3 vdd vss mondes_dff

* FRAME MARKER
* ckdiv4 is sampled on the clk edge that lies furthest from its own edges. For ph 0 and 1 that
* is the falling edge, and the sample is retimed to the rising edge. marker is high for the cycle
* after the first sample that reads ckdiv4 high.
* The falling-edge sample is a latch open while clk is high, not a flip-flop. A flip-flop's
* clock-to-q left less than the clk low time for the retiming flip-flop at slow, and the marker
* slipped by one decision.
Xfr ckdiv4 ckp ckb rstn fr vdd vss mondes_rdff
Xff ckdiv4 ckp ckb rstn ff vdd vss mondes_rlatch
Xfd ff ckp ckb rstn fd vdd vss mondes_rdff
Xph1b ph1 ph1b vdd vss mondes_inv
Xsel fr fd ph1 ph1b fab vdd vss mondes_mux2
Xfa fab fa vdd vss mondes_inv
Xpv fa ckp ckb rstn pv vdd vss mondes_rdff
Xmk fab pv marker vdd vss mondes_nor2

* ALIGNMENT
* aligned is set by the first marker after reset and cleared by any change of ph, so the
* counter is cleared once and then runs free.
Xq1 ph1 ckp ckb rstn q1 vdd vss mondes_rdff
Xq0 ph0 ckp ckb rstn q0 vdd vss mondes_rdff
Xq1b q1 q1b vdd vss mondes_inv
Xq0b q0 q0b vdd vss mondes_inv
Xph0b ph0 ph0b vdd vss mondes_inv
Xx1 ph1 ph1b q1 q1b chg1 vdd vss mondes_mux2
Xx0 ph0 ph0b q0 q0b chg0 vdd vss mondes_mux2
Xhold al marker alb vdd vss mondes_nor2
Xaln alb chg1 chg0 aln vdd vss mondes_nor3
Xal aln ckp ckb rstn al vdd vss mondes_rdff
Xclr fab pv al clr vdd vss mondes_nor3

* LOAD COUNTER
* Two-stage Johnson counter, cleared to 00 by clr. load is high for one cycle in four.
Xj0n j1 clr j0n vdd vss mondes_nor2
Xj0 j0n ckp ckb rstn j0 vdd vss mondes_rdff
NPj0b j0b j0 vdd vdd pmos_rvt l=20n nfin=2    ; counter and load decode
NNj0b j0b j0 vss vss nmos_rvt l=20n nfin=2
Xj1n j0b clr j1n vdd vss mondes_nor2
Xj1 j1n ckp ckb rstn j1 vdd vss mondes_rdff
Xj1b j1 j1b vdd vss mondes_inv

* LOAD
* load is decoded from the counter's state ahead (j0 and j1 high, no clr) and registered, so it
* changes with the other flip-flop outputs. Decoded from j0 and j1 it rose 102 ps after clk at
* slow, and the output register missed its setup under mismatch. Two flip-flops give load and
* loadb together, since an inverter between them would leave both mux sides on. They need no
* reset, because the cleared counter decodes to load low.
NPn0 pn0 j0b vdd vdd pmos_rvt l=20n nfin=3    ; three in series
NPn1 pn1 j1b pn0 vdd pmos_rvt l=20n nfin=3
NPn2 nextload clr pn1 vdd pmos_rvt l=20n nfin=3
NNn0 nextload j0b vss vss nmos_rvt l=20n nfin=2    ; its fall starts the loadb flip-flop's setup path
NNn1 nextload j1b vss vss nmos_rvt l=20n nfin=2
NNn2 nextload clr vss vss nmos_rvt l=20n nfin=2
NPnb nextloadb nextload vdd vdd pmos_rvt l=20n nfin=2    ; the same path
NNnb nextloadb nextload vss vss nmos_rvt l=20n nfin=2
Xla nextload ckp ckb loadreg vdd vss mondes_dff
Xlb nextloadb ckp ckb loadbreg vdd vss mondes_dff
NPlb loadb loadreg vdd vdd pmos_rvt l=20n nfin=3    ; four output muxes
NNlb loadb loadreg vss vss nmos_rvt l=20n nfin=3
NPld load loadbreg vdd vdd pmos_rvt l=20n nfin=3    ; four output muxes
NNld load loadbreg vss vss nmos_rvt l=20n nfin=3

* OUTPUT REGISTER
* mon0 takes the earliest of the four decisions.
Xo0 s3 mon0 load loadb o0b vdd vss mondes_mux2
Xo1 s2 mon1 load loadb o1b vdd vss mondes_mux2
Xo2 s1 mon2 load loadb o2b vdd vss mondes_mux2
Xo3 s0 mon3 load loadb o3b vdd vss mondes_mux2
Xr0 o0b ckp ckb rstn r0 vdd vss mondes_rdff
Xr1 o1b ckp ckb rstn r1 vdd vss mondes_rdff
Xr2 o2b ckp ckb rstn r2 vdd vss mondes_rdff
Xr3 o3b ckp ckb rstn r3 vdd vss mondes_rdff
Xm0 r0 mon0 vdd vss mondes_inv
Xm1 r1 mon1 vdd vss mondes_inv
Xm2 r2 mon2 vdd vss mondes_inv
Xm3 r3 mon3 vdd vss mondes_inv

* WIRE LOADS
Cw_ckb ckb vss {0.15f*cfactor*wirescale}
Cw_ckp ckp vss {0.15f*cfactor*wirescale}
Cw_dl dl vss {0.15f*cfactor*wirescale}
Cw_ckl ckl vss {0.15f*cfactor*wirescale}
Cw_s0 s0 vss {0.15f*cfactor*wirescale}
Cw_s1 s1 vss {0.15f*cfactor*wirescale}
Cw_s2 s2 vss {0.15f*cfactor*wirescale}
Cw_s3 s3 vss {0.15f*cfactor*wirescale}
Cw_fr fr vss {0.15f*cfactor*wirescale}
Cw_ff ff vss {0.15f*cfactor*wirescale}
Cw_fd fd vss {0.15f*cfactor*wirescale}
Cw_ph1b ph1b vss {0.15f*cfactor*wirescale}
Cw_ph0b ph0b vss {0.15f*cfactor*wirescale}
Cw_fab fab vss {0.15f*cfactor*wirescale}
Cw_fa fa vss {0.15f*cfactor*wirescale}
Cw_pv pv vss {0.15f*cfactor*wirescale}
Cw_marker marker vss {0.15f*cfactor*wirescale}
Cw_q1 q1 vss {0.15f*cfactor*wirescale}
Cw_q0 q0 vss {0.15f*cfactor*wirescale}
Cw_q1b q1b vss {0.15f*cfactor*wirescale}
Cw_q0b q0b vss {0.15f*cfactor*wirescale}
Cw_chg1 chg1 vss {0.15f*cfactor*wirescale}
Cw_chg0 chg0 vss {0.15f*cfactor*wirescale}
Cw_alb alb vss {0.15f*cfactor*wirescale}
Cw_aln aln vss {0.15f*cfactor*wirescale}
Cw_al al vss {0.15f*cfactor*wirescale}
Cw_clr clr vss {0.15f*cfactor*wirescale}
Cw_j0n j0n vss {0.15f*cfactor*wirescale}
Cw_j0 j0 vss {0.15f*cfactor*wirescale}
Cw_j0b j0b vss {0.15f*cfactor*wirescale}
Cw_j1n j1n vss {0.15f*cfactor*wirescale}
Cw_j1 j1 vss {0.15f*cfactor*wirescale}
Cw_j1b j1b vss {0.15f*cfactor*wirescale}
Cw_pn0 pn0 vss {0.15f*cfactor*wirescale}
Cw_pn1 pn1 vss {0.15f*cfactor*wirescale}
Cw_nextload nextload vss {0.15f*cfactor*wirescale}
Cw_nextloadb nextloadb vss {0.15f*cfactor*wirescale}
Cw_loadreg loadreg vss {0.15f*cfactor*wirescale}
Cw_loadbreg loadbreg vss {0.15f*cfactor*wirescale}
Cw_load load vss {0.15f*cfactor*wirescale}
Cw_loadb loadb vss {0.15f*cfactor*wirescale}
Cw_o0b o0b vss {0.15f*cfactor*wirescale}
Cw_o1b o1b vss {0.15f*cfactor*wirescale}
Cw_o2b o2b vss {0.15f*cfactor*wirescale}
Cw_o3b o3b vss {0.15f*cfactor*wirescale}
Cw_r0 r0 vss {0.15f*cfactor*wirescale}
Cw_r1 r1 vss {0.15f*cfactor*wirescale}
Cw_r2 r2 vss {0.15f*cfactor*wirescale}
Cw_r3 r3 vss {0.15f*cfactor*wirescale}
.ends mondes
