* LATCH
* Transmission-gate latch, transparent while en is high. Clocked-inverter latches were tried
* first, and the operating point of the whole block did not converge with them.
.subckt ser_latch d en enb q vdd vss
NNi x en d vss nmos_rvt l=20n nfin=2    ; pass gate, twice the keeper
NPi x enb d vdd pmos_rvt l=20n nfin=2
NPy y x vdd vdd pmos_rvt l=20n nfin=1    ; drives one inverter only
NNy y x vss vss nmos_rvt l=20n nfin=1
NPq q y vdd vdd pmos_rvt l=20n nfin=2    ; next stage's pass gate and its wire
NNq q y vss vss nmos_rvt l=20n nfin=2
NNk x enb q vss nmos_rvt l=20n nfin=1    ; keeper gate, minimum
NPk x en q vdd pmos_rvt l=20n nfin=1
Cw_x x vss {0.15f*cfactor*wirescale}
Cw_y y vss {0.15f*cfactor*wirescale}
.ends ser_latch

* FLIP-FLOP
* Rising edge of ck.
.subckt ser_dff d ck ckb q vdd vss
Xm d ckb ck m vdd vss ser_latch
Xs m ck ckb q vdd vss ser_latch
Cw_m m vss {0.15f*cfactor*wirescale}
.ends ser_dff

* RETIME LATCH AND FLIP-FLOP
* Low-VT copies for the ranks and the hold latch, which have 80 ps from one phase edge to the
* next latch closing.
.subckt ser_rlatch d en enb q vdd vss
NNi x en d vss nmos_lvt l=20n nfin=2    ; pass gate, twice the keeper
NPi x enb d vdd pmos_lvt l=20n nfin=2
NPy y x vdd vdd pmos_lvt l=20n nfin=2    ; drives the output inverter quickly
NNy y x vss vss nmos_lvt l=20n nfin=2
NPq q y vdd vdd pmos_lvt l=20n nfin=3    ; two output latches and their wire
NNq q y vss vss nmos_lvt l=20n nfin=3
NNk x enb q vss nmos_lvt l=20n nfin=1    ; keeper gate, minimum
NPk x en q vdd pmos_lvt l=20n nfin=1
Cw_x x vss {0.15f*cfactor*wirescale}
Cw_y y vss {0.15f*cfactor*wirescale}
.ends ser_rlatch

.subckt ser_rdff d ck ckb q vdd vss
Xm d ckb ck m vdd vss ser_rlatch
Xs m ck ckb q vdd vss ser_rlatch
Cw_m m vss {0.15f*cfactor*wirescale}
.ends ser_rdff

* 2:1 MUX
* y is the complement of a while sel is high and of b while sel is low.
.subckt ser_mux2 a b sel selb y vdd vss
NNa m sel a vss nmos_rvt l=20n nfin=2    ; as the latch pass gate
NPa m selb a vdd pmos_rvt l=20n nfin=2
NNb m selb b vss nmos_rvt l=20n nfin=2
NPb m sel b vdd pmos_rvt l=20n nfin=2
NPy y m vdd vdd pmos_rvt l=20n nfin=2    ; next flip-flop's pass gate and its wire
NNy y m vss vss nmos_rvt l=20n nfin=2
Cw_m m vss {0.15f*cfactor*wirescale}
.ends ser_mux2

* OUTPUT LATCH
* As ser_latch, with true and complement outputs sized for a mux4 pass stack. The storage
* node sees one small inverter only, because the output gates on it made the latch follow
* its input too late at the slow corner.
.subckt ser_olatch d en enb q qn vdd vss
NNi x en d vss nmos_lvt l=20n nfin=2    ; pass gate, twice the keeper
NPi x enb d vdd pmos_lvt l=20n nfin=2
NPy y x vdd vdd pmos_lvt l=20n nfin=2    ; drives the q driver and z
NNy y x vss vss nmos_lvt l=20n nfin=2
NPz z y vdd vdd pmos_lvt l=20n nfin=2    ; drives the qn driver and the keeper
NNz z y vss vss nmos_lvt l=20n nfin=2
NNk x enb z vss nmos_lvt l=20n nfin=1    ; keeper gate, minimum
NPk x en z vdd pmos_lvt l=20n nfin=1

NPq q y vdd vdd pmos_lvt l=20n nfin=4    ; drives two nfin=8 pass devices in series
NNq q y vss vss nmos_lvt l=20n nfin=4
NPqn qn z vdd vdd pmos_lvt l=20n nfin=4    ; as q, the other side of the mux
NNqn qn z vss vss nmos_lvt l=20n nfin=4

Cw_x x vss {0.15f*cfactor*wirescale}
Cw_y y vss {0.15f*cfactor*wirescale}
Cw_z z vss {0.15f*cfactor*wirescale}
.ends ser_olatch

.subckt ser16to4 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ckdiv4 ckdiv2 ck0 ck90 ck180 ck270
+ qc0 qc1 qc2 qc3 qcn0 qcn1 qcn2 qcn3 qp0 qp1 qp2 qp3 qpn0 qpn1 qpn2 qpn3 vdd vss

* CLOCK BUFFERS
* One inverter on each pin, the same on all four phases. The b nets are the complement.
NPc4b c4b ckdiv4 vdd vdd pmos_rvt l=20n nfin=6    ; 40 latches and 8 muxes on each net
NNc4b c4b ckdiv4 vss vss nmos_rvt l=20n nfin=6
NPc4p c4p c4b vdd vdd pmos_rvt l=20n nfin=6    ; as c4b
NNc4p c4p c4b vss vss nmos_rvt l=20n nfin=6

NPc2b c2b ckdiv2 vdd vdd pmos_rvt l=20n nfin=4    ; 20 latches and 4 muxes on each net
NNc2b c2b ckdiv2 vss vss nmos_rvt l=20n nfin=4
NPc2p c2p c2b vdd vdd pmos_rvt l=20n nfin=4    ; as c2b
NNc2p c2p c2b vss vss nmos_rvt l=20n nfin=4

NPk0b k0b ck0 vdd vdd pmos_lvt l=20n nfin=3    ; ten latch clocks a net, dummies included
NNk0b k0b ck0 vss vss nmos_lvt l=20n nfin=3
NPk0p k0p k0b vdd vdd pmos_lvt l=20n nfin=3    ; as k0b
NNk0p k0p k0b vss vss nmos_lvt l=20n nfin=3

NPk90b k90b ck90 vdd vdd pmos_lvt l=20n nfin=3    ; ten latch clocks a net, dummies included
NNk90b k90b ck90 vss vss nmos_lvt l=20n nfin=3
NPk90p k90p k90b vdd vdd pmos_lvt l=20n nfin=3    ; as k90b
NNk90p k90p k90b vss vss nmos_lvt l=20n nfin=3

NPk180b k180b ck180 vdd vdd pmos_lvt l=20n nfin=3    ; ten latch clocks a net, dummies included
NNk180b k180b ck180 vss vss nmos_lvt l=20n nfin=3
NPk180p k180p k180b vdd vdd pmos_lvt l=20n nfin=3    ; as k180b
NNk180p k180p k180b vss vss nmos_lvt l=20n nfin=3

NPk270b k270b ck270 vdd vdd pmos_lvt l=20n nfin=3    ; ten latch clocks a net, dummies included
NNk270b k270b ck270 vss vss nmos_lvt l=20n nfin=3
NPk270p k270p k270b vdd vdd pmos_lvt l=20n nfin=3    ; as k270b
NNk270p k270p k270b vss vss nmos_lvt l=20n nfin=3

* CLOCK LOAD DUMMIES
* Gate-only fins that bring each phase's local nets to the ck270 load (16n+14p on kNb,
* 14n+16p on kNp), so the four phases keep equal delay. Each dummy's drain is held just off its
* rail by a 1-fin device that never turns on (NH*), because a dummy with source, drain and bulk on
* one rail gave the solver a singular matrix at fast.
NDN0b dn0b k0b vss vss nmos_rvt l=20n nfin=10    ; fills to the ck270 count
NHN0b dn0b vss vdd vss nmos_rvt l=20n nfin=1
NDP0b dp0b k0b vdd vdd pmos_rvt l=20n nfin=11
NHP0b dp0b vdd vss vdd pmos_rvt l=20n nfin=1
NDN0p dn0p k0p vss vss nmos_rvt l=20n nfin=11    ; fills to the ck270 count
NHN0p dn0p vss vdd vss nmos_rvt l=20n nfin=1
NDP0p dp0p k0p vdd vdd pmos_rvt l=20n nfin=10
NHP0p dp0p vdd vss vdd pmos_rvt l=20n nfin=1
NDN90b dn90b k90b vss vss nmos_rvt l=20n nfin=3    ; fills to the ck270 count
NHN90b dn90b vss vdd vss nmos_rvt l=20n nfin=1
NDP90b dp90b k90b vdd vdd pmos_rvt l=20n nfin=3
NHP90b dp90b vdd vss vdd pmos_rvt l=20n nfin=1
NDN90p dn90p k90p vss vss nmos_rvt l=20n nfin=3    ; fills to the ck270 count
NHN90p dn90p vss vdd vss nmos_rvt l=20n nfin=1
NDP90p dp90p k90p vdd vdd pmos_rvt l=20n nfin=3
NHP90p dp90p vdd vss vdd pmos_rvt l=20n nfin=1
NDN180b dn180b k180b vss vss nmos_rvt l=20n nfin=12    ; fills to the ck270 count
NHN180b dn180b vss vdd vss nmos_rvt l=20n nfin=1
NDP180b dp180b k180b vdd vdd pmos_rvt l=20n nfin=12
NHP180b dp180b vdd vss vdd pmos_rvt l=20n nfin=1
NDN180p dn180p k180p vss vss nmos_rvt l=20n nfin=12    ; fills to the ck270 count
NHN180p dn180p vss vdd vss nmos_rvt l=20n nfin=1
NDP180p dp180p k180p vdd vdd pmos_rvt l=20n nfin=12
NHP180p dp180p vdd vss vdd pmos_rvt l=20n nfin=1

* 16:8 ON CKDIV4
* Capture on the falling edge. The d8..d15 half waits one more half-cycle, so each mux sends
* d(n) while ckdiv4 is high and d(n+8) while it is low, both inverted.
Xc0 d0 c4b c4p c0 vdd vss ser_dff
Xc1 d1 c4b c4p c1 vdd vss ser_dff
Xc2 d2 c4b c4p c2 vdd vss ser_dff
Xc3 d3 c4b c4p c3 vdd vss ser_dff
Xc4 d4 c4b c4p c4 vdd vss ser_dff
Xc5 d5 c4b c4p c5 vdd vss ser_dff
Xc6 d6 c4b c4p c6 vdd vss ser_dff
Xc7 d7 c4b c4p c7 vdd vss ser_dff
Xc8 d8 c4b c4p c8 vdd vss ser_dff
Xc9 d9 c4b c4p c9 vdd vss ser_dff
Xc10 d10 c4b c4p c10 vdd vss ser_dff
Xc11 d11 c4b c4p c11 vdd vss ser_dff
Xc12 d12 c4b c4p c12 vdd vss ser_dff
Xc13 d13 c4b c4p c13 vdd vss ser_dff
Xc14 d14 c4b c4p c14 vdd vss ser_dff
Xc15 d15 c4b c4p c15 vdd vss ser_dff
Xp8 c8 c4p c4b p8 vdd vss ser_latch
Xp9 c9 c4p c4b p9 vdd vss ser_latch
Xp10 c10 c4p c4b p10 vdd vss ser_latch
Xp11 c11 c4p c4b p11 vdd vss ser_latch
Xp12 c12 c4p c4b p12 vdd vss ser_latch
Xp13 c13 c4p c4b p13 vdd vss ser_latch
Xp14 c14 c4p c4b p14 vdd vss ser_latch
Xp15 c15 c4p c4b p15 vdd vss ser_latch
Xe0 c0 p8 c4p c4b e0 vdd vss ser_mux2
Xe1 c1 p9 c4p c4b e1 vdd vss ser_mux2
Xe2 c2 p10 c4p c4b e2 vdd vss ser_mux2
Xe3 c3 p11 c4p c4b e3 vdd vss ser_mux2
Xe4 c4 p12 c4p c4b e4 vdd vss ser_mux2
Xe5 c5 p13 c4p c4b e5 vdd vss ser_mux2
Xe6 c6 p14 c4p c4b e6 vdd vss ser_mux2
Xe7 c7 p15 c4p c4b e7 vdd vss ser_mux2

* 8:4 ON CKDIV2
* Same structure, capturing each 16:8 output in the middle of its 320 ps window. The second
* inversion restores the sense, and stream j carries d(j), d(j+4), d(j+8), d(j+12). The muxes
* select from the pin itself to save a gate ahead of the ck270 rank.
Xf0 e0 c2b c2p f0 vdd vss ser_dff
Xf1 e1 c2b c2p f1 vdd vss ser_dff
Xf2 e2 c2b c2p f2 vdd vss ser_dff
Xf3 e3 c2b c2p f3 vdd vss ser_dff
Xf4 e4 c2b c2p f4 vdd vss ser_dff
Xf5 e5 c2b c2p f5 vdd vss ser_dff
Xf6 e6 c2b c2p f6 vdd vss ser_dff
Xf7 e7 c2b c2p f7 vdd vss ser_dff
Xg4 f4 c2p c2b g4 vdd vss ser_latch
Xg5 f5 c2p c2b g5 vdd vss ser_latch
Xg6 f6 c2p c2b g6 vdd vss ser_latch
Xg7 f7 c2p c2b g7 vdd vss ser_latch
Xs0 f0 g4 ckdiv2 c2b s0 vdd vss ser_mux2
Xs1 f1 g5 ckdiv2 c2b s1 vdd vss ser_mux2
Xs2 f2 g6 ckdiv2 c2b s2 vdd vss ser_mux2
Xs3 f3 g7 ckdiv2 c2b s3 vdd vss ser_mux2

* RETIME RANK ON CK270
Xr0 s0 k270p k270b r0 vdd vss ser_rdff
Xr1 s1 k270p k270b r1 vdd vss ser_rdff
Xr2 s2 k270p k270b r2 vdd vss ser_rdff
Xr3 s3 k270p k270b r3 vdd vss ser_rdff

* SECOND RANK ON CK90
* Carries the bits for slots 3 and 0, and the post-cursor copies, 80 ps past the ck270 rank
* so that no latch closes on the edge that moves its own input.
Xt1 r1 k90p k90b t1 vdd vss ser_rdff
Xt2 r2 k90p k90b t2 vdd vss ser_rdff
Xt3 r3 k90p k90b t3 vdd vss ser_rdff

* PER-PHASE LATCHES
* Each nibble starts in slot 1. Every latch of slot k is clocked by phase k, so it closes as
* the slot opens and reopens 40 ps after the slot has closed.
Xqc1 r0 k90b k90p qc1 qcn1 vdd vss ser_olatch
Xqc2 r1 k180b k180p qc2 qcn2 vdd vss ser_olatch
Xqc3 t2 k270b k270p qc3 qcn3 vdd vss ser_olatch
Xqc0 t3 k0b k0p qc0 qcn0 vdd vss ser_olatch

* The slot-1 post-cursor bit is the previous nibble's slot-0 bit. It is held by its own latch
* on ck0, since t3 moves on the very ck90 edge that closes qp1.
Xh3 t3 k0b k0p h3 vdd vss ser_rlatch
Xqp2 r0 k180b k180p qp2 qpn2 vdd vss ser_olatch
Xqp3 t1 k270b k270p qp3 qpn3 vdd vss ser_olatch
Xqp0 t2 k0b k0p qp0 qpn0 vdd vss ser_olatch
Xqp1 h3 k90b k90p qp1 qpn1 vdd vss ser_olatch

* WIRE LOADS
Cw_c4b c4b vss {0.15f*cfactor*wirescale}
Cw_c4p c4p vss {0.15f*cfactor*wirescale}
Cw_c2b c2b vss {0.15f*cfactor*wirescale}
Cw_c2p c2p vss {0.15f*cfactor*wirescale}
Cw_k0b k0b vss {0.15f*cfactor*wirescale}
Cw_k0p k0p vss {0.15f*cfactor*wirescale}
Cw_k90b k90b vss {0.15f*cfactor*wirescale}
Cw_k90p k90p vss {0.15f*cfactor*wirescale}
Cw_k180b k180b vss {0.15f*cfactor*wirescale}
Cw_k180p k180p vss {0.15f*cfactor*wirescale}
Cw_k270b k270b vss {0.15f*cfactor*wirescale}
Cw_k270p k270p vss {0.15f*cfactor*wirescale}
Cw_c0 c0 vss {0.15f*cfactor*wirescale}
Cw_c1 c1 vss {0.15f*cfactor*wirescale}
Cw_c2 c2 vss {0.15f*cfactor*wirescale}
Cw_c3 c3 vss {0.15f*cfactor*wirescale}
Cw_c4 c4 vss {0.15f*cfactor*wirescale}
Cw_c5 c5 vss {0.15f*cfactor*wirescale}
Cw_c6 c6 vss {0.15f*cfactor*wirescale}
Cw_c7 c7 vss {0.15f*cfactor*wirescale}
Cw_c8 c8 vss {0.15f*cfactor*wirescale}
Cw_c9 c9 vss {0.15f*cfactor*wirescale}
Cw_c10 c10 vss {0.15f*cfactor*wirescale}
Cw_c11 c11 vss {0.15f*cfactor*wirescale}
Cw_c12 c12 vss {0.15f*cfactor*wirescale}
Cw_c13 c13 vss {0.15f*cfactor*wirescale}
Cw_c14 c14 vss {0.15f*cfactor*wirescale}
Cw_c15 c15 vss {0.15f*cfactor*wirescale}
Cw_p8 p8 vss {0.15f*cfactor*wirescale}
Cw_p9 p9 vss {0.15f*cfactor*wirescale}
Cw_p10 p10 vss {0.15f*cfactor*wirescale}
Cw_p11 p11 vss {0.15f*cfactor*wirescale}
Cw_p12 p12 vss {0.15f*cfactor*wirescale}
Cw_p13 p13 vss {0.15f*cfactor*wirescale}
Cw_p14 p14 vss {0.15f*cfactor*wirescale}
Cw_p15 p15 vss {0.15f*cfactor*wirescale}
Cw_e0 e0 vss {0.15f*cfactor*wirescale}
Cw_e1 e1 vss {0.15f*cfactor*wirescale}
Cw_e2 e2 vss {0.15f*cfactor*wirescale}
Cw_e3 e3 vss {0.15f*cfactor*wirescale}
Cw_e4 e4 vss {0.15f*cfactor*wirescale}
Cw_e5 e5 vss {0.15f*cfactor*wirescale}
Cw_e6 e6 vss {0.15f*cfactor*wirescale}
Cw_e7 e7 vss {0.15f*cfactor*wirescale}
Cw_f0 f0 vss {0.15f*cfactor*wirescale}
Cw_f1 f1 vss {0.15f*cfactor*wirescale}
Cw_f2 f2 vss {0.15f*cfactor*wirescale}
Cw_f3 f3 vss {0.15f*cfactor*wirescale}
Cw_f4 f4 vss {0.15f*cfactor*wirescale}
Cw_f5 f5 vss {0.15f*cfactor*wirescale}
Cw_f6 f6 vss {0.15f*cfactor*wirescale}
Cw_f7 f7 vss {0.15f*cfactor*wirescale}
Cw_g4 g4 vss {0.15f*cfactor*wirescale}
Cw_g5 g5 vss {0.15f*cfactor*wirescale}
Cw_g6 g6 vss {0.15f*cfactor*wirescale}
Cw_g7 g7 vss {0.15f*cfactor*wirescale}
Cw_s0 s0 vss {0.15f*cfactor*wirescale}
Cw_s1 s1 vss {0.15f*cfactor*wirescale}
Cw_s2 s2 vss {0.15f*cfactor*wirescale}
Cw_s3 s3 vss {0.15f*cfactor*wirescale}
Cw_r0 r0 vss {0.15f*cfactor*wirescale}
Cw_r1 r1 vss {0.15f*cfactor*wirescale}
Cw_r2 r2 vss {0.15f*cfactor*wirescale}
Cw_r3 r3 vss {0.15f*cfactor*wirescale}
Cw_t1 t1 vss {0.15f*cfactor*wirescale}
Cw_t2 t2 vss {0.15f*cfactor*wirescale}
Cw_t3 t3 vss {0.15f*cfactor*wirescale}
Cw_h3 h3 vss {0.15f*cfactor*wirescale}
.ends ser16to4
