* Llavo eye model, transistor path from the mux inputs to the bench receiver

* DATA DRIVER
* Same size as the output inverter of the serialiser's per-phase latch.
.subckt eyedata in out vdd vss
NP1 out in vdd vdd pmos_lvt l=20n nfin=4
NN1 out in vss vss nmos_lvt l=20n nfin=4
.ends eyedata

* PHASE DRIVERS
* Each phase carries a second dummy for the serialiser's clock buffers and the detectors.
Xph0 ck0 p0 vdds 0 phdrv
Xph90 ck90 p90 vdds 0 phdrv
Xph180 ck180 p180 vdds 0 phdrv
Xph270 ck270 p270 vdds 0 phdrv
Xld0 p0 0 ckdummy
Xld90 p90 0 ckdummy
Xld180 p180 0 ckdummy
Xld270 p270 0 ckdummy
Xls0 p0 0 ckdummy
Xls90 p90 0 ckdummy
Xls180 p180 0 ckdummy
Xls270 p270 0 ckdummy

* DATA INTO THE MUXES
Xdc0 ic0 qc0 vdds 0 eyedata
Xdc1 ic1 qc1 vdds 0 eyedata
Xdc2 ic2 qc2 vdds 0 eyedata
Xdc3 ic3 qc3 vdds 0 eyedata
Xdcn0 icn0 qcn0 vdds 0 eyedata
Xdcn1 icn1 qcn1 vdds 0 eyedata
Xdcn2 icn2 qcn2 vdds 0 eyedata
Xdcn3 icn3 qcn3 vdds 0 eyedata
Xdp0 ip0 qp0 vdds 0 eyedata
Xdp1 ip1 qp1 vdds 0 eyedata
Xdp2 ip2 qp2 vdds 0 eyedata
Xdp3 ip3 qp3 vdds 0 eyedata
Xdpn0 ipn0 qpn0 vdds 0 eyedata
Xdpn1 ipn1 qpn1 vdds 0 eyedata
Xdpn2 ipn2 qpn2 vdds 0 eyedata
Xdpn3 ipn3 qpn3 vdds 0 eyedata

* MUXES AND PRE-DRIVERS
Xmuxc qc0 qc1 qc2 qc3 qcn0 qcn1 qcn2 qcn3 p0 p90 p180 p270 mc mcn vdds 0 mux4
Xmuxp qp0 qp1 qp2 qp3 qpn0 qpn1 qpn2 qpn3 p0 p90 p180 p270 mp mpn vdds 0 mux4
Xpdc mc mcn pc pcn iref_pdc vdds 0 predrv
Xpdp mp mpn pp ppn iref_pdp vdds 0 predrv

* PADS AND CHANNEL
* The zero-volt sources give the current into each line.
Xpadp txp 0 pad
Xpadn txn 0 pad
Vlinep txp chp 0
Vlinen txn chn 0
Xchp chp rxp 0 channel
Xchn chn rxn 0 channel

* BENCH RECEIVER
Xpadrp rxp 0 pad
Xpadrn rxn 0 pad
Rtermp rxp ctap 50
Rtermn rxn ctap 50
Cctap ctap 0 10p

* WIRE LOADS
Cw_p0 p0 0 {0.15f*cfactor*wirescale}
Cw_p90 p90 0 {0.15f*cfactor*wirescale}
Cw_p180 p180 0 {0.15f*cfactor*wirescale}
Cw_p270 p270 0 {0.15f*cfactor*wirescale}
Cw_qc0 qc0 0 {0.15f*cfactor*wirescale}
Cw_qc1 qc1 0 {0.15f*cfactor*wirescale}
Cw_qc2 qc2 0 {0.15f*cfactor*wirescale}
Cw_qc3 qc3 0 {0.15f*cfactor*wirescale}
Cw_qcn0 qcn0 0 {0.15f*cfactor*wirescale}
Cw_qcn1 qcn1 0 {0.15f*cfactor*wirescale}
Cw_qcn2 qcn2 0 {0.15f*cfactor*wirescale}
Cw_qcn3 qcn3 0 {0.15f*cfactor*wirescale}
Cw_qp0 qp0 0 {0.15f*cfactor*wirescale}
Cw_qp1 qp1 0 {0.15f*cfactor*wirescale}
Cw_qp2 qp2 0 {0.15f*cfactor*wirescale}
Cw_qp3 qp3 0 {0.15f*cfactor*wirescale}
Cw_qpn0 qpn0 0 {0.15f*cfactor*wirescale}
Cw_qpn1 qpn1 0 {0.15f*cfactor*wirescale}
Cw_qpn2 qpn2 0 {0.15f*cfactor*wirescale}
Cw_qpn3 qpn3 0 {0.15f*cfactor*wirescale}
Cw_mc mc 0 {0.15f*cfactor*wirescale}
Cw_mcn mcn 0 {0.15f*cfactor*wirescale}
Cw_mp mp 0 {0.15f*cfactor*wirescale}
Cw_mpn mpn 0 {0.15f*cfactor*wirescale}
Cw_pc pc 0 {0.15f*cfactor*wirescale}
Cw_pcn pcn 0 {0.15f*cfactor*wirescale}
Cw_pp pp 0 {0.15f*cfactor*wirescale}
Cw_ppn ppn 0 {0.15f*cfactor*wirescale}
Cw_txp txp 0 {0.15f*cfactor*wirescale}
Cw_txn txn 0 {0.15f*cfactor*wirescale}
