.subckt sa inp inn clk outp outn vdd vss dvtp=0 dvtn=0

* INPUT PAIR AND TAIL
* dvtp and dvtn shift the threshold of each input device, so a bench can set an input offset.
Ntail tail clk vss vss nmos_lvt l=20n nfin=16 m=3    ; keeps the tail near vss, so the pair has all of its 0.35 V
Ninp xp inp tail vss nmos_lvt l=20n nfin=16 m=6 delvtrand={dvtp}    ; 96 fins, 4 sigma of offset well under 30 mV
Ninn xn inn tail vss nmos_lvt l=20n nfin=16 m=6 delvtrand={dvtn}    ; 96 fins, 4 sigma of offset well under 30 mV
Cw_tail tail vss {0.15f*cfactor*wirescale}
Cw_xp xp vss {0.15f*cfactor*wirescale}
Cw_xn xn vss {0.15f*cfactor*wirescale}

* REGENERATION
* dn falls first when inp is the higher input.
Nlatn_n dn dp xp vss nmos_lvt l=20n nfin=8 m=2    ; 16 fins, a quarter of its offset reaches the input at slow
Nlatn_p dp dn xn vss nmos_lvt l=20n nfin=8 m=2    ; 16 fins, a quarter of its offset reaches the input at slow
Nlatp_n dn dp vdd vdd pmos_lvt l=20n nfin=4 m=2    ; 8 fins, acts only late in regeneration
Nlatp_p dp dn vdd vdd pmos_lvt l=20n nfin=4 m=2    ; 8 fins, acts only late in regeneration
Cw_dn dn vss {0.15f*cfactor*wirescale}
Cw_dp dp vss {0.15f*cfactor*wirescale}

* RESET
Nrst_dn dn clk vdd vdd pmos_lvt l=20n nfin=4    ; precharge within the monitor's 75 ps low phase at slow
Nrst_dp dp clk vdd vdd pmos_lvt l=20n nfin=4    ; precharge within the monitor's 75 ps low phase at slow
Nrst_xp xp clk vdd vdd pmos_lvt l=20n nfin=4    ; clears the last decision from the pair's drains
Nrst_xn xn clk vdd vdd pmos_lvt l=20n nfin=4    ; clears the last decision from the pair's drains

* SR LATCH
* Equal inverters isolate dn and dp from the latch. The latch's input load depends on the last
* decision, and loading dn and dp with it directly gave more than 1 mV of hysteresis.
Nbuf_nn sdn dn vss vss nmos_lvt l=20n nfin=1
Nbuf_np sdn dn vdd vdd pmos_lvt l=20n nfin=1
Nbuf_pn sdp dp vss vss nmos_lvt l=20n nfin=1
Nbuf_pp sdp dp vdd vdd pmos_lvt l=20n nfin=1
Nsr_pa sr_p sdp vdd vdd pmos_lvt l=20n nfin=2    ; NOR pull-up stacks, twice the NMOS
Nsr_pb outp outn sr_p vdd pmos_lvt l=20n nfin=2
Nsr_na outp sdp vss vss nmos_lvt l=20n nfin=1
Nsr_nb outp outn vss vss nmos_lvt l=20n nfin=1
Nsr_qa sr_n sdn vdd vdd pmos_lvt l=20n nfin=2
Nsr_qb outn outp sr_n vdd pmos_lvt l=20n nfin=2
Nsr_ma outn sdn vss vss nmos_lvt l=20n nfin=1
Nsr_mb outn outp vss vss nmos_lvt l=20n nfin=1
Cw_sdn sdn vss {0.15f*cfactor*wirescale}
Cw_sdp sdp vss {0.15f*cfactor*wirescale}
Cw_sr_p sr_p vss {0.15f*cfactor*wirescale}
Cw_sr_n sr_n vss {0.15f*cfactor*wirescale}

.ends sa
