* Llavo serialiser bench
.include corner.spice
.include ser_cells.spice
.include ser_params.spice

.subckt bench_phdrv in out vdd vss
NP1 mid in vdd vdd pmos_lvt l=20n nfin=3
NN1 mid in vss vss nmos_lvt l=20n nfin=2
NP2 out mid vdd vdd pmos_lvt l=20n nfin=12
NN2 out mid vss vss nmos_lvt l=20n nfin=9
Cw_mid mid vss {0.15f*cfactor*wirescale}
.ends bench_phdrv

.subckt bench_inv in out vdd vss
NP1 out in vdd vdd pmos_rvt l=20n nfin=2
NN1 out in vss vss nmos_rvt l=20n nfin=2
.ends bench_inv

* SUPPLIES
* Ramped from zero, because the operating point of the whole deck at full supply did not
* converge (gmin and source stepping both failed).
Vdd vdd 0 pwl(0 0 {supply_ramp} {vdd})
Vdiv vddiv 0 pwl(0 0 {supply_ramp} {vdd})
Vser vdser 0 pwl(0 0 {supply_ramp} {vdd})

* CLOCKS
Vck0 ck0_src 0 pulse(0 {clock_level} {first_edge - clock_edge/2} {clock_edge} {clock_edge} {period/2 - clock_edge} {period})
Vck90 ck90_src 0 pulse(0 {clock_level} {first_edge + ui - clock_edge/2} {clock_edge} {clock_edge} {period/2 - clock_edge} {period})
Vck180 ck180_src 0 pulse(0 {clock_level} {first_edge + 2*ui - clock_edge/2} {clock_edge} {clock_edge} {period/2 - clock_edge} {period})
Vck270 ck270_src 0 pulse(0 {clock_level} {first_edge + 3*ui - clock_edge/2} {clock_edge} {clock_edge} {period/2 - clock_edge} {period})
Rck0 ck0_src ck0 50
Rck90 ck90_src ck90 50
Rck180 ck180_src ck180 50
Rck270 ck270_src ck270 50
Xph0 ck0 p0 vdd 0 bench_phdrv
Xph1 ck90 p90 vdd 0 bench_phdrv
Xph2 ck180 p180 vdd 0 bench_phdrv
Xph3 ck270 p270 vdd 0 bench_phdrv
Cw_p0 p0 0 {0.15f*cfactor*wirescale}
Cw_p90 p90 0 {0.15f*cfactor*wirescale}
Cw_p180 p180 0 {0.15f*cfactor*wirescale}
Cw_p270 p270 0 {0.15f*cfactor*wirescale}

* RESET
Vrstn rstn_src 0 pwl(0 {vdd} {reset_release - data_edge/2} {vdd} {reset_release + data_edge/2} 0)
Xrstn rstn_src rstn vdd 0 bench_inv

* DATA
* The words come from a state machine that steps on each rising ckdiv4 edge, so the launch
* follows the divider at every corner. Its outputs carry the complement of each bit into an
* inverter, which drives the pin with real edges. The sequencer sits in its all-zero state
* while rstn is low.
Abridge [ckdiv4 rstn] [ckdiv4_dig rstn_dig] ser_adc
Areset rstn_dig words_reset ser_not
Ahold words_hold ser_low
Awords [words_hold] ckdiv4_dig words_reset [w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15] ser_words
Adrive [w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15]
+ [d0_src d1_src d2_src d3_src d4_src d5_src d6_src d7_src d8_src d9_src d10_src d11_src d12_src d13_src d14_src d15_src] ser_dac
.model ser_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay={bridge_delay} fall_delay={bridge_delay})
.model ser_not d_inverter(rise_delay={bridge_delay} fall_delay={bridge_delay})
.model ser_low d_pulldown(load=1f)
.model ser_words d_state(state_file="ser_words.state" reset_state=0
+ clk_delay={launch_delay - bridge_delay - data_edge/2} reset_delay={bridge_delay})
.model ser_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={data_edge} t_fall={data_edge})
Xd0 d0_src d0 vdd 0 bench_inv
Xd1 d1_src d1 vdd 0 bench_inv
Xd2 d2_src d2 vdd 0 bench_inv
Xd3 d3_src d3 vdd 0 bench_inv
Xd4 d4_src d4 vdd 0 bench_inv
Xd5 d5_src d5 vdd 0 bench_inv
Xd6 d6_src d6 vdd 0 bench_inv
Xd7 d7_src d7 vdd 0 bench_inv
Xd8 d8_src d8 vdd 0 bench_inv
Xd9 d9_src d9 vdd 0 bench_inv
Xd10 d10_src d10 vdd 0 bench_inv
Xd11 d11_src d11 vdd 0 bench_inv
Xd12 d12_src d12 vdd 0 bench_inv
Xd13 d13_src d13 vdd 0 bench_inv
Xd14 d14_src d14 vdd 0 bench_inv
Xd15 d15_src d15 vdd 0 bench_inv

* DIVIDER AND SERIALISER
Xdiv p0 rstn ckdiv2 ckdiv4 vddiv 0 div
Xser d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ckdiv4 ckdiv2 p0 p90 p180 p270
+ qc0 qc1 qc2 qc3 qcn0 qcn1 qcn2 qcn3 qp0 qp1 qp2 qp3 qpn0 qpn1 qpn2 qpn3 vdser 0 ser16to4
Cw_ckdiv2 ckdiv2 0 {0.15f*cfactor*wirescale}
Cw_ckdiv4 ckdiv4 0 {0.15f*cfactor*wirescale}

* LOGIC CLOCK LOAD
NPlog clk_logic ckdiv4 vdd vdd pmos_rvt l=20n nfin=4
NNlog clk_logic ckdiv4 0 0 nmos_rvt l=20n nfin=4
Clog clk_logic 0 1f

* OUTPUT WIRES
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

* MUXES AND PRE-DRIVER LOAD
Xmuxc qc0 qc1 qc2 qc3 qcn0 qcn1 qcn2 qcn3 p0 p90 p180 p270 mc mcn vdd 0 mux4
Xmuxp qp0 qp1 qp2 qp3 qpn0 qpn1 qpn2 qpn3 p0 p90 p180 p270 mp mpn vdd 0 mux4
Xpdc mc mcn pc pcn bias_c vdd 0 predrv
Xpdp mp mpn pp ppn bias_p vdd 0 predrv
Ibias_c vdd bias_c 25u
Ibias_p vdd bias_p 25u
Cw_mc mc 0 {0.15f*cfactor*wirescale}
Cw_mcn mcn 0 {0.15f*cfactor*wirescale}
Cw_mp mp 0 {0.15f*cfactor*wirescale}
Cw_mpn mpn 0 {0.15f*cfactor*wirescale}
* 24 segment switch gates of 1.6 fF on each pre-driver output
Cseg_pc pc 0 {38.4f*cfactor}
Cseg_pcn pcn 0 {38.4f*cfactor}
Cseg_pp pp 0 {38.4f*cfactor}
Cseg_ppn ppn 0 {38.4f*cfactor}

* SAVED NODES
.save v(p0) v(p90) v(p180) v(p270) v(ckdiv2) v(ckdiv4)
.save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
.save v(qc0) v(qc1) v(qc2) v(qc3) v(qp0) v(qp1) v(qp2) v(qp3)
.save v(xser.s0) v(xser.s1) v(xser.s2) v(xser.s3) v(xser.r0) v(xser.r1) v(xser.r2) v(xser.r3)
.save v(xser.t1) v(xser.t2) v(xser.t3) v(xser.h3)
.save v(xser.e0) v(xser.e1) v(xser.e2) v(xser.e3) v(xser.e4) v(xser.e5) v(xser.e6) v(xser.e7)
.save v(xser.c4b) v(xser.c4p) v(xser.c2b) v(xser.c2p)
.save v(xser.k0b) v(xser.k0p) v(xser.k90b) v(xser.k90p) v(xser.k180b) v(xser.k180p) v(xser.k270b) v(xser.k270p)
.save v(mc) v(mcn) v(mp) v(mpn) i(vser) i(vdiv)

.tran 0.5p {tstop} 0 {max_step}

* The transient is written to ser.raw as it runs, so that the bench can follow its progress, and
* read back for the measurement. The sequencer is an XSPICE device, and with one in the deck
* ngspice lowers trtol to 1 for the whole circuit unless xtrtol is set.
.control
set xtrtol=7
run ser.raw
load ser.raw
let tlast = time[length(time)-1]
echo "last_time = $&tlast"
let iser = -i(vser)
let idiv = -i(vdiv)
let mux_c = v(mc) - v(mcn)
let mux_p = v(mp) - v(mpn)
wrdata ser.dat v(p0) v(p90) v(p180) v(p270) v(ckdiv2) v(ckdiv4) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(qc0) v(qc1) v(qc2) v(qc3) v(qp0) v(qp1) v(qp2) v(qp3) v(xser.s0) v(xser.s1) v(xser.s2) v(xser.s3) v(xser.r0) v(xser.r1) v(xser.r2) v(xser.r3) v(xser.t1) v(xser.t2) v(xser.t3) v(xser.h3) v(xser.e0) v(xser.e1) v(xser.e2) v(xser.e3) v(xser.e4) v(xser.e5) v(xser.e6) v(xser.e7) v(xser.c4b) v(xser.c4p) v(xser.c2b) v(xser.c2p) v(xser.k0b) v(xser.k0p) v(xser.k90b) v(xser.k90p) v(xser.k180b) v(xser.k180p) v(xser.k270b) v(xser.k270p) mux_c mux_p iser idiv
.endc
.end
