* SERIALISER CLOCK PIN
* The first clock inverter of ser16to4 on one phase, with the gate fins that its output net
* carries in the serialiser (16 NMOS and 14 PMOS fins), so the phase sees its Miller load.
.subckt train_serck ck vdd vss
NP kb ck vdd vdd pmos_lvt l=20n nfin=3    ; as the serialiser's kNb inverter
NN kb ck vss vss nmos_lvt l=20n nfin=3
NLN dn kb vss vss nmos_rvt l=20n nfin=16    ; latch clocks and dummies on kNb
NHN dn vss vdd vss nmos_rvt l=20n nfin=1    ; never on, holds the load's drain just off its rail for the solver
NLP dp kb vdd vdd pmos_rvt l=20n nfin=14
NHP dp vdd vss vdd pmos_rvt l=20n nfin=1
Cw_kb kb vss {0.15f*cfactor*wirescale}
.ends train_serck

* PHASE LOADS OF THE SLICE
* Both muxes are real, with an alternating bit in the four slots so their outputs toggle every
* UI. The divider's clock pin on p0 is matched by the slice's dummy on the other phases, so every
* phase carries one ckdummy. The monitor clock's selectors load every phase alike. Its ph is held
* at 0 as in the lane, and its output drives only a wire here, since the sa behind it does not
* reach back to the phases.
.subckt train_phload p0 p90 p180 p270 vdd vss
Xmuxc vdd vss vdd vss vss vdd vss vdd p0 p90 p180 p270 mc mcn vdd vss mux4
Xmuxp vss vdd vss vdd vdd vss vdd vss p0 p90 p180 p270 mp mpn vdd vss mux4
Cpd_mc mc vss {2.5f*cfactor}    ; pre-driver input
Cpd_mcn mcn vss {2.5f*cfactor}
Cpd_mp mp vss {2.5f*cfactor}
Cpd_mpn mpn vss {2.5f*cfactor}
Xser0 p0 vdd vss train_serck
Xser90 p90 vdd vss train_serck
Xser180 p180 vdd vss train_serck
Xser270 p270 vdd vss train_serck
Xdum0 p0 vss ckdummy
Xdum90 p90 vss ckdummy
Xdum180 p180 vss ckdummy
Xdum270 p270 vss ckdummy
Xmonclk p0 p90 p180 p270 vss vss monck vdd vss monclk
Cw_mc mc vss {0.15f*cfactor*wirescale}
Cw_mcn mcn vss {0.15f*cfactor*wirescale}
Cw_mp mp vss {0.15f*cfactor*wirescale}
Cw_mpn mpn vss {0.15f*cfactor*wirescale}
Cw_monck monck vss {0.15f*cfactor*wirescale}
.ends train_phload

* CLOCK PATH OF THE SLICE
* dcc, qtrim and phase driver of both pairs, wired as in txslice. The I pair's qtrim is fixed at 32.
.subckt train_clockpath ck0 ck90 ck180 ck270 di5 di4 di3 di2 di1 di0 dq5 dq4 dq3 dq2 dq1 dq0
+ qq5 qq4 qq3 qq2 qq1 qq0 p0 p90 p180 p270 vdd vss
Iref_dcci vdd iref_dcci 25u
Iref_dccq vdd iref_dccq 25u
Iref_qti vdd iref_qti 25u
Iref_qtq vdd iref_qtq 25u
Xdcci ck0 ck180 di5 di4 di3 di2 di1 di0 iref_dcci ci0 ci180 vdd vss dcc
Xdccq ck90 ck270 dq5 dq4 dq3 dq2 dq1 dq0 iref_dccq cq90 cq270 vdd vss dcc
Xqti ci0 ci180 vdd vss vss vss vss vss iref_qti ti0 ti180 vdd vss qtrim
Xqtq cq90 cq270 qq5 qq4 qq3 qq2 qq1 qq0 iref_qtq tq90 tq270 vdd vss qtrim
Xph0 ti0 p0 vdd vss phdrv
Xph90 tq90 p90 vdd vss phdrv
Xph180 ti180 p180 vdd vss phdrv
Xph270 tq270 p270 vdd vss phdrv
Cw_ck0 ck0 vss {0.15f*cfactor*wirescale}
Cw_ck90 ck90 vss {0.15f*cfactor*wirescale}
Cw_ck180 ck180 vss {0.15f*cfactor*wirescale}
Cw_ck270 ck270 vss {0.15f*cfactor*wirescale}
Cw_ci0 ci0 vss {0.15f*cfactor*wirescale}
Cw_ci180 ci180 vss {0.15f*cfactor*wirescale}
Cw_cq90 cq90 vss {0.15f*cfactor*wirescale}
Cw_cq270 cq270 vss {0.15f*cfactor*wirescale}
Cw_ti0 ti0 vss {0.15f*cfactor*wirescale}
Cw_ti180 ti180 vss {0.15f*cfactor*wirescale}
Cw_tq90 tq90 vss {0.15f*cfactor*wirescale}
Cw_tq270 tq270 vss {0.15f*cfactor*wirescale}
Cw_p0 p0 vss {0.15f*cfactor*wirescale}
Cw_p90 p90 vss {0.15f*cfactor*wirescale}
Cw_p180 p180 vss {0.15f*cfactor*wirescale}
Cw_p270 p270 vss {0.15f*cfactor*wirescale}
Xload p0 p90 p180 p270 vdd vss train_phload
.ends train_clockpath
