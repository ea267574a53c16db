.subckt dutydet ckp ckn swap clk out vdd vss dvtp=0 dvtn=0

* RC AVERAGE
* The first resistor is the only load on each phase. At 10k it costs 12 uW a phase, and the
* second stage is ten times its impedance, so it hardly loads the first and the poles stay near 1 ns.
R1p ckp ap {10k*rfactor}
C1p ap vss {100f*cfactor}
R2p ap bp {100k*rfactor}
C2p bp vss {8f*cfactor}    ; the sa's input gates add about 4 fF
R1n ckn an {10k*rfactor}
C1n an vss {100f*cfactor}
R2n an bn {100k*rfactor}
C2n bn vss {8f*cfactor}
Cw_ap ap vss {0.15f*cfactor*wirescale}
Cw_bp bp vss {0.15f*cfactor*wirescale}
Cw_an an vss {0.15f*cfactor*wirescale}
Cw_bn bn vss {0.15f*cfactor*wirescale}

* INPUT SWAP
* The switches sit after the RC on quiet nodes, so a swap does not disturb the averages.
Nswb_n swapb swap vss vss nmos_lvt l=20n nfin=1
Nswb_p swapb swap vdd vdd pmos_lvt l=20n nfin=1
Nstr_pn bp swapb sp vss nmos_lvt l=20n nfin=2    ; straight, p side
Nstr_pp bp swap sp vdd pmos_lvt l=20n nfin=2
Nstr_nn bn swapb sn vss nmos_lvt l=20n nfin=2    ; straight, n side
Nstr_np bn swap sn vdd pmos_lvt l=20n nfin=2
Ncrs_pn bp swap sn vss nmos_lvt l=20n nfin=2    ; crossed
Ncrs_pp bp swapb sn vdd pmos_lvt l=20n nfin=2
Ncrs_nn bn swap sp vss nmos_lvt l=20n nfin=2    ; crossed
Ncrs_np bn swapb sp vdd pmos_lvt l=20n nfin=2
Cw_swapb swapb vss {0.15f*cfactor*wirescale}
Cw_sp sp vss {0.15f*cfactor*wirescale}
Cw_sn sn vss {0.15f*cfactor*wirescale}

* COMPARATOR
Xsa sp sn clk out outb vdd vss sa dvtp={dvtp} dvtn={dvtn}
Cw_outb outb vss {0.15f*cfactor*wirescale}

.ends dutydet
