* PHASE DRIVER
* Non-inverting chain from the trimmed phase to the muxes, the serialiser and the divider.
.subckt phdrv in out vdd vss
NN1 mid in vss vss nmos_lvt l=20n nfin=5    ; fan-out of about 4 into the last stage
NP1 mid in vdd vdd pmos_lvt l=20n nfin=5    ; fan-out of about 4 into the last stage
NN2 out mid vss vss nmos_lvt l=20n nfin=4 m=5    ; 12 fF falling 20-80 % in about 12 ps at slow
NP2 out mid vdd vdd pmos_lvt l=20n nfin=4 m=6    ; wider than the NMOS for the weaker PMOS at slow
Cw_mid mid vss {0.15f*cfactor*wirescale}
.ends phdrv

* CLOCK LOAD DUMMY
* Gate-only load that levels the divider's clock pin on ck90, ck180 and ck270. An ideal capacitor
* stands for the two gates, because with source, drain and bulk on vss they gave the solver a
* singular matrix at fast, and the dummy has no vdd to hold a drain off the rail.
.subckt ckdummy ck vss
Cgate ck vss {0.137f*cfactor}    ; charge of a 2-fin nmos_lvt and pmos_lvt gate over the swing at typical
.ends ckdummy

.subckt txslice ck0 ck90 ck180 ck270 rstn
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ckdiv4
+ dcci5 dcci4 dcci3 dcci2 dcci1 dcci0 dccq5 dccq4 dccq3 dccq2 dccq1 dccq0
+ qtq5 qtq4 qtq3 qtq2 qtq1 qtq0
+ ec0 ecb0 ep0 epb0 el0 elb0 ec1 ecb1 ep1 epb1 el1 elb1 ec2 ecb2 ep2 epb2 el2 elb2 ec3 ecb3 ep3 epb3 el3 elb3
+ ec4 ecb4 ep4 epb4 el4 elb4 ec5 ecb5 ep5 epb5 el5 elb5 ec6 ecb6 ep6 epb6 el6 elb6 ec7 ecb7 ep7 epb7 el7 elb7
+ ec8 ecb8 ep8 epb8 el8 elb8 ec9 ecb9 ep9 epb9 el9 elb9 ec10 ecb10 ep10 epb10 el10 elb10 ec11 ecb11 ep11 epb11 el11 elb11
+ ec12 ecb12 ep12 epb12 el12 elb12 ec13 ecb13 ep13 epb13 el13 elb13 ec14 ecb14 ep14 epb14 el14 elb14 ec15 ecb15 ep15 epb15 el15 elb15
+ ec16 ecb16 ep16 epb16 el16 elb16 ec17 ecb17 ep17 epb17 el17 elb17 ec18 ecb18 ep18 epb18 el18 elb18 ec19 ecb19 ep19 epb19 el19 elb19
+ ec20 ecb20 ep20 epb20 el20 elb20 ec21 ecb21 ep21 epb21 el21 elb21 ec22 ecb22 ep22 epb22 el22 elb22 ec23 ecb23 ep23 epb23 el23 elb23
+ tc4 tc3 tc2 tc1 tc0
+ ddi_swap ddi_clk ddi_out ddq_swap ddq_clk ddq_out qd_swap qd_clk qd_out
+ mon_swap mon_thr6 mon_thr5 mon_thr4 mon_thr3 mon_thr2 mon_thr1 mon_thr0 mon_ph1 mon_ph0 mon3 mon2 mon1 mon0
+ iref_dcci iref_dccq iref_qti iref_qtq iref_pdc iref_pdp iref_tail iref_mon
+ txp txn vdd_ck vdd_ser vdd_mux vdd_pd vdd_drv vdd_det vdd_mon vss

* DUTY CORRECTION
Xdcci ck0 ck180 dcci5 dcci4 dcci3 dcci2 dcci1 dcci0 iref_dcci ci0 ci180 vdd_ck vss dcc
Xdccq ck90 ck270 dccq5 dccq4 dccq3 dccq2 dccq1 dccq0 iref_dccq cq90 cq270 vdd_ck vss dcc

* QUADRATURE TRIM
* The I pair carries the same trim at its middle code, so both pairs share the base delay.
Xqti ci0 ci180 vdd_ck vss vss vss vss vss iref_qti ti0 ti180 vdd_ck vss qtrim
Xqtq cq90 cq270 qtq5 qtq4 qtq3 qtq2 qtq1 qtq0 iref_qtq tq90 tq270 vdd_ck vss qtrim

* PHASE DRIVERS
Xph0 ti0 p0 vdd_ck vss phdrv
Xph90 tq90 p90 vdd_ck vss phdrv
Xph180 ti180 p180 vdd_ck vss phdrv
Xph270 tq270 p270 vdd_ck vss phdrv
Xld90 p90 vss ckdummy
Xld180 p180 vss ckdummy
Xld270 p270 vss ckdummy

* DETECTORS
Xddi p0 p180 ddi_swap ddi_clk ddi_out vdd_det vss dutydet
Xddq p90 p270 ddq_swap ddq_clk ddq_out vdd_det vss dutydet
Xqd p0 p90 p180 p270 qd_swap qd_clk qd_out vdd_det vss quaddet

* DIVIDERS
Xdiv p0 rstn ckdiv2 ckdiv4 vdd_ser vss div

* SERIALISER
Xser d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ckdiv4 ckdiv2 p0 p90 p180 p270
+ qc0 qc1 qc2 qc3 qcn0 qcn1 qcn2 qcn3 qp0 qp1 qp2 qp3 qpn0 qpn1 qpn2 qpn3 vdd_ser vss ser16to4

* MUXES
Xmuxc qc0 qc1 qc2 qc3 qcn0 qcn1 qcn2 qcn3 p0 p90 p180 p270 mc mcn vdd_mux vss mux4
Xmuxp qp0 qp1 qp2 qp3 qpn0 qpn1 qpn2 qpn3 p0 p90 p180 p270 mp mpn vdd_mux vss mux4

* PRE-DRIVERS
Xpdc mc mcn pc pcn iref_pdc vdd_pd vss predrv
Xpdp mp mpn pp ppn iref_pdp vdd_pd vss predrv

* DRIVER AND PADS
Xdrv pc pcn pp ppn
+ ec0 ecb0 ep0 epb0 el0 elb0 ec1 ecb1 ep1 epb1 el1 elb1 ec2 ecb2 ep2 epb2 el2 elb2 ec3 ecb3 ep3 epb3 el3 elb3
+ ec4 ecb4 ep4 epb4 el4 elb4 ec5 ecb5 ep5 epb5 el5 elb5 ec6 ecb6 ep6 epb6 el6 elb6 ec7 ecb7 ep7 epb7 el7 elb7
+ ec8 ecb8 ep8 epb8 el8 elb8 ec9 ecb9 ep9 epb9 el9 elb9 ec10 ecb10 ep10 epb10 el10 elb10 ec11 ecb11 ep11 epb11 el11 elb11
+ ec12 ecb12 ep12 epb12 el12 elb12 ec13 ecb13 ep13 epb13 el13 elb13 ec14 ecb14 ep14 epb14 el14 elb14 ec15 ecb15 ep15 epb15 el15 elb15
+ ec16 ecb16 ep16 epb16 el16 elb16 ec17 ecb17 ep17 epb17 el17 elb17 ec18 ecb18 ep18 epb18 el18 elb18 ec19 ecb19 ep19 epb19 el19 elb19
+ ec20 ecb20 ep20 epb20 el20 elb20 ec21 ecb21 ep21 epb21 el21 elb21 ec22 ecb22 ep22 epb22 el22 elb22 ec23 ecb23 ep23 epb23 el23 elb23
+ iref_tail tc4 tc3 tc2 tc1 tc0 txp txn vdd_drv vss driver
Xpadp txp vss pad
Xpadn txn vss pad

* PAD MONITOR
Xmon txp txn mon_swap mon_thr6 mon_thr5 mon_thr4 mon_thr3 mon_thr2 mon_thr1 mon_thr0 mon_ph1 mon_ph0
+ p0 p90 p180 p270 ckdiv4 rstn iref_mon mon3 mon2 mon1 mon0 vdd_mon vss monitor

* WIRE LOADS
* Static code and select pins carry none, since they never switch in operation.
Cw_ck0 ck0 vss {0.15f*cfactor*wirescale}
Cw_ck90 ck90 vss {0.15f*cfactor*wirescale}
Cw_ck180 ck180 vss {0.15f*cfactor*wirescale}
Cw_ck270 ck270 vss {0.15f*cfactor*wirescale}
Cw_rstn rstn vss {0.15f*cfactor*wirescale}
Cw_d0 d0 vss {0.15f*cfactor*wirescale}
Cw_d1 d1 vss {0.15f*cfactor*wirescale}
Cw_d2 d2 vss {0.15f*cfactor*wirescale}
Cw_d3 d3 vss {0.15f*cfactor*wirescale}
Cw_d4 d4 vss {0.15f*cfactor*wirescale}
Cw_d5 d5 vss {0.15f*cfactor*wirescale}
Cw_d6 d6 vss {0.15f*cfactor*wirescale}
Cw_d7 d7 vss {0.15f*cfactor*wirescale}
Cw_d8 d8 vss {0.15f*cfactor*wirescale}
Cw_d9 d9 vss {0.15f*cfactor*wirescale}
Cw_d10 d10 vss {0.15f*cfactor*wirescale}
Cw_d11 d11 vss {0.15f*cfactor*wirescale}
Cw_d12 d12 vss {0.15f*cfactor*wirescale}
Cw_d13 d13 vss {0.15f*cfactor*wirescale}
Cw_d14 d14 vss {0.15f*cfactor*wirescale}
Cw_d15 d15 vss {0.15f*cfactor*wirescale}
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
Cw_ckdiv2 ckdiv2 vss {0.15f*cfactor*wirescale}
Cw_ckdiv4 ckdiv4 vss {0.15f*cfactor*wirescale}
Cw_qc0 qc0 vss {0.15f*cfactor*wirescale}
Cw_qc1 qc1 vss {0.15f*cfactor*wirescale}
Cw_qc2 qc2 vss {0.15f*cfactor*wirescale}
Cw_qc3 qc3 vss {0.15f*cfactor*wirescale}
Cw_qcn0 qcn0 vss {0.15f*cfactor*wirescale}
Cw_qcn1 qcn1 vss {0.15f*cfactor*wirescale}
Cw_qcn2 qcn2 vss {0.15f*cfactor*wirescale}
Cw_qcn3 qcn3 vss {0.15f*cfactor*wirescale}
Cw_qp0 qp0 vss {0.15f*cfactor*wirescale}
Cw_qp1 qp1 vss {0.15f*cfactor*wirescale}
Cw_qp2 qp2 vss {0.15f*cfactor*wirescale}
Cw_qp3 qp3 vss {0.15f*cfactor*wirescale}
Cw_qpn0 qpn0 vss {0.15f*cfactor*wirescale}
Cw_qpn1 qpn1 vss {0.15f*cfactor*wirescale}
Cw_qpn2 qpn2 vss {0.15f*cfactor*wirescale}
Cw_qpn3 qpn3 vss {0.15f*cfactor*wirescale}
Cw_mc mc vss {0.15f*cfactor*wirescale}
Cw_mcn mcn vss {0.15f*cfactor*wirescale}
Cw_mp mp vss {0.15f*cfactor*wirescale}
Cw_mpn mpn vss {0.15f*cfactor*wirescale}
Cw_pc pc vss {0.15f*cfactor*wirescale}
Cw_pcn pcn vss {0.15f*cfactor*wirescale}
Cw_pp pp vss {0.15f*cfactor*wirescale}
Cw_ppn ppn vss {0.15f*cfactor*wirescale}
Cw_txp txp vss {0.15f*cfactor*wirescale}
Cw_txn txn vss {0.15f*cfactor*wirescale}
Cw_ddi_swap ddi_swap vss {0.15f*cfactor*wirescale}
Cw_ddi_clk ddi_clk vss {0.15f*cfactor*wirescale}
Cw_ddi_out ddi_out vss {0.15f*cfactor*wirescale}
Cw_ddq_swap ddq_swap vss {0.15f*cfactor*wirescale}
Cw_ddq_clk ddq_clk vss {0.15f*cfactor*wirescale}
Cw_ddq_out ddq_out vss {0.15f*cfactor*wirescale}
Cw_qd_swap qd_swap vss {0.15f*cfactor*wirescale}
Cw_qd_clk qd_clk vss {0.15f*cfactor*wirescale}
Cw_qd_out qd_out vss {0.15f*cfactor*wirescale}
Cw_mon3 mon3 vss {0.15f*cfactor*wirescale}
Cw_mon2 mon2 vss {0.15f*cfactor*wirescale}
Cw_mon1 mon1 vss {0.15f*cfactor*wirescale}
Cw_mon0 mon0 vss {0.15f*cfactor*wirescale}
.ends txslice
