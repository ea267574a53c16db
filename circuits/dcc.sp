.subckt dcc ckp ckn c5 c4 c3 c2 c1 c0 iref outp outn vdd vss

* BIAS
* iref is held by its own diode and feeds every NMOS leg gate. vbp is its copy for the PMOS legs.
Nref iref iref vss vss nmos_lvt l=20n nfin=55    ; about 0.45 uA a fin, one fin is one trim unit
Nmirror vbp iref vss vss nmos_lvt l=20n nfin=55    ; same density as the diode, 25 uA
Npdiode vbp vbp vdd vdd pmos_lvt l=20n nfin=55    ; same fin count so a PMOS unit matches an NMOS unit
* Small decoupling, so the bias recovers quickly from the gate charge of a code step.
Cdec_n iref vss {25f*cfactor}
Cdec_p vbp vdd {25f*cfactor}
Cw_vbp vbp vss {0.15f*cfactor*wirescale}

* CODE DECODE AND GATE SWITCHES
* Every bit drives four gate lines: gn and gp follow the bit, gnb and gpb its complement.
* The pass devices are scaled with the bit weight so that each line settles with the same time
* constant. With equal pass devices the large bits lagged and the major carries showed 2 LSB of DNL.
Ninv_n0 cb0 c0 vss vss nmos_lvt l=20n nfin=1    ; static code, minimum size
Ninv_p0 cb0 c0 vdd vdd pmos_lvt l=20n nfin=1    ; static code, minimum size
Npass_gn0 gn0 c0 iref vss nmos_lvt l=20n nfin=1 m=1    ; one fin per unit of weight
Noff_gn0 gn0 cb0 vss vss nmos_lvt l=20n nfin=1    ; holds the line off, weak to limit crowbar from iref
Npass_gnb0 gnb0 cb0 iref vss nmos_lvt l=20n nfin=1 m=1    ; one fin per unit of weight
Noff_gnb0 gnb0 c0 vss vss nmos_lvt l=20n nfin=1    ; holds the line off, weak to limit crowbar from iref
Npass_gp0 gp0 cb0 vbp vdd pmos_lvt l=20n nfin=1 m=1    ; one fin per unit of weight
Noff_gp0 gp0 c0 vdd vdd pmos_lvt l=20n nfin=1    ; holds the line off, weak to limit crowbar from vbp
Npass_gpb0 gpb0 c0 vbp vdd pmos_lvt l=20n nfin=1 m=1    ; one fin per unit of weight
Noff_gpb0 gpb0 cb0 vdd vdd pmos_lvt l=20n nfin=1    ; holds the line off, weak to limit crowbar from vbp
Cw_cb0 cb0 vss {0.15f*cfactor*wirescale}
Cw_gn0 gn0 vss {0.15f*cfactor*wirescale}
Cw_gnb0 gnb0 vss {0.15f*cfactor*wirescale}
Cw_gp0 gp0 vss {0.15f*cfactor*wirescale}
Cw_gpb0 gpb0 vss {0.15f*cfactor*wirescale}

Ninv_n1 cb1 c1 vss vss nmos_lvt l=20n nfin=1    ; static code, minimum size
Ninv_p1 cb1 c1 vdd vdd pmos_lvt l=20n nfin=1    ; static code, minimum size
Npass_gn1 gn1 c1 iref vss nmos_lvt l=20n nfin=1 m=2    ; one fin per unit of weight
Noff_gn1 gn1 cb1 vss vss nmos_lvt l=20n nfin=1    ; holds the line off, weak to limit crowbar from iref
Npass_gnb1 gnb1 cb1 iref vss nmos_lvt l=20n nfin=1 m=2    ; one fin per unit of weight
Noff_gnb1 gnb1 c1 vss vss nmos_lvt l=20n nfin=1    ; holds the line off, weak to limit crowbar from iref
Npass_gp1 gp1 cb1 vbp vdd pmos_lvt l=20n nfin=1 m=2    ; one fin per unit of weight
Noff_gp1 gp1 c1 vdd vdd pmos_lvt l=20n nfin=1    ; holds the line off, weak to limit crowbar from vbp
Npass_gpb1 gpb1 c1 vbp vdd pmos_lvt l=20n nfin=1 m=2    ; one fin per unit of weight
Noff_gpb1 gpb1 cb1 vdd vdd pmos_lvt l=20n nfin=1    ; holds the line off, weak to limit crowbar from vbp
Cw_cb1 cb1 vss {0.15f*cfactor*wirescale}
Cw_gn1 gn1 vss {0.15f*cfactor*wirescale}
Cw_gnb1 gnb1 vss {0.15f*cfactor*wirescale}
Cw_gp1 gp1 vss {0.15f*cfactor*wirescale}
Cw_gpb1 gpb1 vss {0.15f*cfactor*wirescale}

Ninv_n2 cb2 c2 vss vss nmos_lvt l=20n nfin=1    ; static code, minimum size
Ninv_p2 cb2 c2 vdd vdd pmos_lvt l=20n nfin=1    ; static code, minimum size
Npass_gn2 gn2 c2 iref vss nmos_lvt l=20n nfin=1 m=4    ; one fin per unit of weight
Noff_gn2 gn2 cb2 vss vss nmos_lvt l=20n nfin=1    ; holds the line off, weak to limit crowbar from iref
Npass_gnb2 gnb2 cb2 iref vss nmos_lvt l=20n nfin=1 m=4    ; one fin per unit of weight
Noff_gnb2 gnb2 c2 vss vss nmos_lvt l=20n nfin=1    ; holds the line off, weak to limit crowbar from iref
Npass_gp2 gp2 cb2 vbp vdd pmos_lvt l=20n nfin=1 m=4    ; one fin per unit of weight
Noff_gp2 gp2 c2 vdd vdd pmos_lvt l=20n nfin=1    ; holds the line off, weak to limit crowbar from vbp
Npass_gpb2 gpb2 c2 vbp vdd pmos_lvt l=20n nfin=1 m=4    ; one fin per unit of weight
Noff_gpb2 gpb2 cb2 vdd vdd pmos_lvt l=20n nfin=1    ; holds the line off, weak to limit crowbar from vbp
Cw_cb2 cb2 vss {0.15f*cfactor*wirescale}
Cw_gn2 gn2 vss {0.15f*cfactor*wirescale}
Cw_gnb2 gnb2 vss {0.15f*cfactor*wirescale}
Cw_gp2 gp2 vss {0.15f*cfactor*wirescale}
Cw_gpb2 gpb2 vss {0.15f*cfactor*wirescale}

Ninv_n3 cb3 c3 vss vss nmos_lvt l=20n nfin=1    ; static code, minimum size
Ninv_p3 cb3 c3 vdd vdd pmos_lvt l=20n nfin=1    ; static code, minimum size
Npass_gn3 gn3 c3 iref vss nmos_lvt l=20n nfin=1 m=8    ; one fin per unit of weight
Noff_gn3 gn3 cb3 vss vss nmos_lvt l=20n nfin=1    ; holds the line off, weak to limit crowbar from iref
Npass_gnb3 gnb3 cb3 iref vss nmos_lvt l=20n nfin=1 m=8    ; one fin per unit of weight
Noff_gnb3 gnb3 c3 vss vss nmos_lvt l=20n nfin=1    ; holds the line off, weak to limit crowbar from iref
Npass_gp3 gp3 cb3 vbp vdd pmos_lvt l=20n nfin=1 m=8    ; one fin per unit of weight
Noff_gp3 gp3 c3 vdd vdd pmos_lvt l=20n nfin=1    ; holds the line off, weak to limit crowbar from vbp
Npass_gpb3 gpb3 c3 vbp vdd pmos_lvt l=20n nfin=1 m=8    ; one fin per unit of weight
Noff_gpb3 gpb3 cb3 vdd vdd pmos_lvt l=20n nfin=1    ; holds the line off, weak to limit crowbar from vbp
Cw_cb3 cb3 vss {0.15f*cfactor*wirescale}
Cw_gn3 gn3 vss {0.15f*cfactor*wirescale}
Cw_gnb3 gnb3 vss {0.15f*cfactor*wirescale}
Cw_gp3 gp3 vss {0.15f*cfactor*wirescale}
Cw_gpb3 gpb3 vss {0.15f*cfactor*wirescale}

Ninv_n4 cb4 c4 vss vss nmos_lvt l=20n nfin=1    ; static code, minimum size
Ninv_p4 cb4 c4 vdd vdd pmos_lvt l=20n nfin=1    ; static code, minimum size
Npass_gn4 gn4 c4 iref vss nmos_lvt l=20n nfin=1 m=16    ; one fin per unit of weight
Noff_gn4 gn4 cb4 vss vss nmos_lvt l=20n nfin=1    ; holds the line off, weak to limit crowbar from iref
Npass_gnb4 gnb4 cb4 iref vss nmos_lvt l=20n nfin=1 m=16    ; one fin per unit of weight
Noff_gnb4 gnb4 c4 vss vss nmos_lvt l=20n nfin=1    ; holds the line off, weak to limit crowbar from iref
Npass_gp4 gp4 cb4 vbp vdd pmos_lvt l=20n nfin=1 m=16    ; one fin per unit of weight
Noff_gp4 gp4 c4 vdd vdd pmos_lvt l=20n nfin=1    ; holds the line off, weak to limit crowbar from vbp
Npass_gpb4 gpb4 c4 vbp vdd pmos_lvt l=20n nfin=1 m=16    ; one fin per unit of weight
Noff_gpb4 gpb4 cb4 vdd vdd pmos_lvt l=20n nfin=1    ; holds the line off, weak to limit crowbar from vbp
Cw_cb4 cb4 vss {0.15f*cfactor*wirescale}
Cw_gn4 gn4 vss {0.15f*cfactor*wirescale}
Cw_gnb4 gnb4 vss {0.15f*cfactor*wirescale}
Cw_gp4 gp4 vss {0.15f*cfactor*wirescale}
Cw_gpb4 gpb4 vss {0.15f*cfactor*wirescale}

Ninv_n5 cb5 c5 vss vss nmos_lvt l=20n nfin=1    ; static code, minimum size
Ninv_p5 cb5 c5 vdd vdd pmos_lvt l=20n nfin=1    ; static code, minimum size
Npass_gn5 gn5 c5 iref vss nmos_lvt l=20n nfin=1 m=32    ; one fin per unit of weight
Noff_gn5 gn5 cb5 vss vss nmos_lvt l=20n nfin=1    ; holds the line off, weak to limit crowbar from iref
Npass_gnb5 gnb5 cb5 iref vss nmos_lvt l=20n nfin=1 m=32    ; one fin per unit of weight
Noff_gnb5 gnb5 c5 vss vss nmos_lvt l=20n nfin=1    ; holds the line off, weak to limit crowbar from iref
Npass_gp5 gp5 cb5 vbp vdd pmos_lvt l=20n nfin=1 m=32    ; one fin per unit of weight
Noff_gp5 gp5 c5 vdd vdd pmos_lvt l=20n nfin=1    ; holds the line off, weak to limit crowbar from vbp
Npass_gpb5 gpb5 c5 vbp vdd pmos_lvt l=20n nfin=1 m=32    ; one fin per unit of weight
Noff_gpb5 gpb5 cb5 vdd vdd pmos_lvt l=20n nfin=1    ; holds the line off, weak to limit crowbar from vbp
Cw_cb5 cb5 vss {0.15f*cfactor*wirescale}
Cw_gn5 gn5 vss {0.15f*cfactor*wirescale}
Cw_gnb5 gnb5 vss {0.15f*cfactor*wirescale}
Cw_gp5 gp5 vss {0.15f*cfactor*wirescale}
Cw_gpb5 gpb5 vss {0.15f*cfactor*wirescale}

* STARVED STAGES
* Three starved inverters, then one output inverter. The rising edge of outp is set by the NMOS legs of
* stages 1 and 3 and the PMOS legs of stage 2, and the falling edge by the others. The legs on the rising
* path of outp follow the code and those on its falling path follow the complement, so a higher code
* raises the duty of outp.
* The complement side has one extra base unit so that both sides carry 260 units at code 32.
* outn is the mirror image, so at code 32 both phases carry the same delay.
* outp
Nsw_n1p x1p ckp sn1p vss nmos_lvt l=20n nfin=16    ; switch drop small against the leg current
Nsw_p1p x1p ckp sp1p vdd pmos_lvt l=20n nfin=16    ; switch drop small against the leg current
Nbase_n1p sn1p iref vss vss nmos_lvt l=20n nfin=1 m=228    ; large base, so the code swings the current by only 12 % and the end steps stay even
Ntrim_n1p0 sn1p gn0 vss vss nmos_lvt l=20n nfin=1 m=1    ; bit 0, 1 unit
Ntrim_n1p1 sn1p gn1 vss vss nmos_lvt l=20n nfin=1 m=2    ; bit 1, 2 units
Ntrim_n1p2 sn1p gn2 vss vss nmos_lvt l=20n nfin=1 m=4    ; bit 2, 4 units
Ntrim_n1p3 sn1p gn3 vss vss nmos_lvt l=20n nfin=1 m=8    ; bit 3, 8 units
Ntrim_n1p4 sn1p gn4 vss vss nmos_lvt l=20n nfin=1 m=16    ; bit 4, 16 units
Ntrim_n1p5 sn1p gn5 vss vss nmos_lvt l=20n nfin=1 m=32    ; bit 5, 32 units
Cw_sn1p sn1p vss {0.15f*cfactor*wirescale}
Nbase_p1p sp1p vbp vdd vdd pmos_lvt l=20n nfin=1 m=229    ; large base, so the code swings the current by only 12 % and the end steps stay even
Ntrim_p1p0 sp1p gpb0 vdd vdd pmos_lvt l=20n nfin=1 m=1    ; bit 0, 1 unit
Ntrim_p1p1 sp1p gpb1 vdd vdd pmos_lvt l=20n nfin=1 m=2    ; bit 1, 2 units
Ntrim_p1p2 sp1p gpb2 vdd vdd pmos_lvt l=20n nfin=1 m=4    ; bit 2, 4 units
Ntrim_p1p3 sp1p gpb3 vdd vdd pmos_lvt l=20n nfin=1 m=8    ; bit 3, 8 units
Ntrim_p1p4 sp1p gpb4 vdd vdd pmos_lvt l=20n nfin=1 m=16    ; bit 4, 16 units
Ntrim_p1p5 sp1p gpb5 vdd vdd pmos_lvt l=20n nfin=1 m=32    ; bit 5, 32 units
Cw_sp1p sp1p vss {0.15f*cfactor*wirescale}
Cx_x1p x1p vss {3.6f*cfactor}    ; with the unit current, sets the trim range
Ncap_n1p vss x1p vss vss nmos_lvt l=20n nfin=2 m=12    ; gate load, falls from fast to slow against Cx
Ncap_p1p vdd x1p vdd vdd pmos_lvt l=20n nfin=2 m=12    ; gate load, falls from fast to slow against Cx
Cw_x1p x1p vss {0.15f*cfactor*wirescale}
Nsw_n2p x2p x1p sn2p vss nmos_lvt l=20n nfin=16    ; switch drop small against the leg current
Nsw_p2p x2p x1p sp2p vdd pmos_lvt l=20n nfin=16    ; switch drop small against the leg current
Nbase_n2p sn2p iref vss vss nmos_lvt l=20n nfin=1 m=229    ; large base, so the code swings the current by only 12 % and the end steps stay even
Ntrim_n2p0 sn2p gnb0 vss vss nmos_lvt l=20n nfin=1 m=1    ; bit 0, 1 unit
Ntrim_n2p1 sn2p gnb1 vss vss nmos_lvt l=20n nfin=1 m=2    ; bit 1, 2 units
Ntrim_n2p2 sn2p gnb2 vss vss nmos_lvt l=20n nfin=1 m=4    ; bit 2, 4 units
Ntrim_n2p3 sn2p gnb3 vss vss nmos_lvt l=20n nfin=1 m=8    ; bit 3, 8 units
Ntrim_n2p4 sn2p gnb4 vss vss nmos_lvt l=20n nfin=1 m=16    ; bit 4, 16 units
Ntrim_n2p5 sn2p gnb5 vss vss nmos_lvt l=20n nfin=1 m=32    ; bit 5, 32 units
Cw_sn2p sn2p vss {0.15f*cfactor*wirescale}
Nbase_p2p sp2p vbp vdd vdd pmos_lvt l=20n nfin=1 m=228    ; large base, so the code swings the current by only 12 % and the end steps stay even
Ntrim_p2p0 sp2p gp0 vdd vdd pmos_lvt l=20n nfin=1 m=1    ; bit 0, 1 unit
Ntrim_p2p1 sp2p gp1 vdd vdd pmos_lvt l=20n nfin=1 m=2    ; bit 1, 2 units
Ntrim_p2p2 sp2p gp2 vdd vdd pmos_lvt l=20n nfin=1 m=4    ; bit 2, 4 units
Ntrim_p2p3 sp2p gp3 vdd vdd pmos_lvt l=20n nfin=1 m=8    ; bit 3, 8 units
Ntrim_p2p4 sp2p gp4 vdd vdd pmos_lvt l=20n nfin=1 m=16    ; bit 4, 16 units
Ntrim_p2p5 sp2p gp5 vdd vdd pmos_lvt l=20n nfin=1 m=32    ; bit 5, 32 units
Cw_sp2p sp2p vss {0.15f*cfactor*wirescale}
Cx_x2p x2p vss {3.6f*cfactor}    ; with the unit current, sets the trim range
Ncap_n2p vss x2p vss vss nmos_lvt l=20n nfin=2 m=12    ; gate load, falls from fast to slow against Cx
Ncap_p2p vdd x2p vdd vdd pmos_lvt l=20n nfin=2 m=12    ; gate load, falls from fast to slow against Cx
Cw_x2p x2p vss {0.15f*cfactor*wirescale}
Nsw_n3p x3p x2p sn3p vss nmos_lvt l=20n nfin=16    ; switch drop small against the leg current
Nsw_p3p x3p x2p sp3p vdd pmos_lvt l=20n nfin=16    ; switch drop small against the leg current
Nbase_n3p sn3p iref vss vss nmos_lvt l=20n nfin=1 m=228    ; large base, so the code swings the current by only 12 % and the end steps stay even
Ntrim_n3p0 sn3p gn0 vss vss nmos_lvt l=20n nfin=1 m=1    ; bit 0, 1 unit
Ntrim_n3p1 sn3p gn1 vss vss nmos_lvt l=20n nfin=1 m=2    ; bit 1, 2 units
Ntrim_n3p2 sn3p gn2 vss vss nmos_lvt l=20n nfin=1 m=4    ; bit 2, 4 units
Ntrim_n3p3 sn3p gn3 vss vss nmos_lvt l=20n nfin=1 m=8    ; bit 3, 8 units
Ntrim_n3p4 sn3p gn4 vss vss nmos_lvt l=20n nfin=1 m=16    ; bit 4, 16 units
Ntrim_n3p5 sn3p gn5 vss vss nmos_lvt l=20n nfin=1 m=32    ; bit 5, 32 units
Cw_sn3p sn3p vss {0.15f*cfactor*wirescale}
Nbase_p3p sp3p vbp vdd vdd pmos_lvt l=20n nfin=1 m=229    ; large base, so the code swings the current by only 12 % and the end steps stay even
Ntrim_p3p0 sp3p gpb0 vdd vdd pmos_lvt l=20n nfin=1 m=1    ; bit 0, 1 unit
Ntrim_p3p1 sp3p gpb1 vdd vdd pmos_lvt l=20n nfin=1 m=2    ; bit 1, 2 units
Ntrim_p3p2 sp3p gpb2 vdd vdd pmos_lvt l=20n nfin=1 m=4    ; bit 2, 4 units
Ntrim_p3p3 sp3p gpb3 vdd vdd pmos_lvt l=20n nfin=1 m=8    ; bit 3, 8 units
Ntrim_p3p4 sp3p gpb4 vdd vdd pmos_lvt l=20n nfin=1 m=16    ; bit 4, 16 units
Ntrim_p3p5 sp3p gpb5 vdd vdd pmos_lvt l=20n nfin=1 m=32    ; bit 5, 32 units
Cw_sp3p sp3p vss {0.15f*cfactor*wirescale}
Cx_x3p x3p vss {3.6f*cfactor}    ; with the unit current, sets the trim range
Ncap_n3p vss x3p vss vss nmos_lvt l=20n nfin=2 m=12    ; gate load, falls from fast to slow against Cx
Ncap_p3p vdd x3p vdd vdd pmos_lvt l=20n nfin=2 m=12    ; gate load, falls from fast to slow against Cx
Cw_x3p x3p vss {0.15f*cfactor*wirescale}
Nout_np outp x3p vss vss nmos_lvt l=20n nfin=4    ; restores the edge into the qtrim input
Nout_pp outp x3p vdd vdd pmos_lvt l=20n nfin=4    ; restores the edge into the qtrim input

* outn
Nsw_n1n x1n ckn sn1n vss nmos_lvt l=20n nfin=16    ; switch drop small against the leg current
Nsw_p1n x1n ckn sp1n vdd pmos_lvt l=20n nfin=16    ; switch drop small against the leg current
Nbase_n1n sn1n iref vss vss nmos_lvt l=20n nfin=1 m=229    ; large base, so the code swings the current by only 12 % and the end steps stay even
Ntrim_n1n0 sn1n gnb0 vss vss nmos_lvt l=20n nfin=1 m=1    ; bit 0, 1 unit
Ntrim_n1n1 sn1n gnb1 vss vss nmos_lvt l=20n nfin=1 m=2    ; bit 1, 2 units
Ntrim_n1n2 sn1n gnb2 vss vss nmos_lvt l=20n nfin=1 m=4    ; bit 2, 4 units
Ntrim_n1n3 sn1n gnb3 vss vss nmos_lvt l=20n nfin=1 m=8    ; bit 3, 8 units
Ntrim_n1n4 sn1n gnb4 vss vss nmos_lvt l=20n nfin=1 m=16    ; bit 4, 16 units
Ntrim_n1n5 sn1n gnb5 vss vss nmos_lvt l=20n nfin=1 m=32    ; bit 5, 32 units
Cw_sn1n sn1n vss {0.15f*cfactor*wirescale}
Nbase_p1n sp1n vbp vdd vdd pmos_lvt l=20n nfin=1 m=228    ; large base, so the code swings the current by only 12 % and the end steps stay even
Ntrim_p1n0 sp1n gp0 vdd vdd pmos_lvt l=20n nfin=1 m=1    ; bit 0, 1 unit
Ntrim_p1n1 sp1n gp1 vdd vdd pmos_lvt l=20n nfin=1 m=2    ; bit 1, 2 units
Ntrim_p1n2 sp1n gp2 vdd vdd pmos_lvt l=20n nfin=1 m=4    ; bit 2, 4 units
Ntrim_p1n3 sp1n gp3 vdd vdd pmos_lvt l=20n nfin=1 m=8    ; bit 3, 8 units
Ntrim_p1n4 sp1n gp4 vdd vdd pmos_lvt l=20n nfin=1 m=16    ; bit 4, 16 units
Ntrim_p1n5 sp1n gp5 vdd vdd pmos_lvt l=20n nfin=1 m=32    ; bit 5, 32 units
Cw_sp1n sp1n vss {0.15f*cfactor*wirescale}
Cx_x1n x1n vss {3.6f*cfactor}    ; with the unit current, sets the trim range
Ncap_n1n vss x1n vss vss nmos_lvt l=20n nfin=2 m=12    ; gate load, falls from fast to slow against Cx
Ncap_p1n vdd x1n vdd vdd pmos_lvt l=20n nfin=2 m=12    ; gate load, falls from fast to slow against Cx
Cw_x1n x1n vss {0.15f*cfactor*wirescale}
Nsw_n2n x2n x1n sn2n vss nmos_lvt l=20n nfin=16    ; switch drop small against the leg current
Nsw_p2n x2n x1n sp2n vdd pmos_lvt l=20n nfin=16    ; switch drop small against the leg current
Nbase_n2n sn2n iref vss vss nmos_lvt l=20n nfin=1 m=228    ; large base, so the code swings the current by only 12 % and the end steps stay even
Ntrim_n2n0 sn2n gn0 vss vss nmos_lvt l=20n nfin=1 m=1    ; bit 0, 1 unit
Ntrim_n2n1 sn2n gn1 vss vss nmos_lvt l=20n nfin=1 m=2    ; bit 1, 2 units
Ntrim_n2n2 sn2n gn2 vss vss nmos_lvt l=20n nfin=1 m=4    ; bit 2, 4 units
Ntrim_n2n3 sn2n gn3 vss vss nmos_lvt l=20n nfin=1 m=8    ; bit 3, 8 units
Ntrim_n2n4 sn2n gn4 vss vss nmos_lvt l=20n nfin=1 m=16    ; bit 4, 16 units
Ntrim_n2n5 sn2n gn5 vss vss nmos_lvt l=20n nfin=1 m=32    ; bit 5, 32 units
Cw_sn2n sn2n vss {0.15f*cfactor*wirescale}
Nbase_p2n sp2n vbp vdd vdd pmos_lvt l=20n nfin=1 m=229    ; large base, so the code swings the current by only 12 % and the end steps stay even
Ntrim_p2n0 sp2n gpb0 vdd vdd pmos_lvt l=20n nfin=1 m=1    ; bit 0, 1 unit
Ntrim_p2n1 sp2n gpb1 vdd vdd pmos_lvt l=20n nfin=1 m=2    ; bit 1, 2 units
Ntrim_p2n2 sp2n gpb2 vdd vdd pmos_lvt l=20n nfin=1 m=4    ; bit 2, 4 units
Ntrim_p2n3 sp2n gpb3 vdd vdd pmos_lvt l=20n nfin=1 m=8    ; bit 3, 8 units
Ntrim_p2n4 sp2n gpb4 vdd vdd pmos_lvt l=20n nfin=1 m=16    ; bit 4, 16 units
Ntrim_p2n5 sp2n gpb5 vdd vdd pmos_lvt l=20n nfin=1 m=32    ; bit 5, 32 units
Cw_sp2n sp2n vss {0.15f*cfactor*wirescale}
Cx_x2n x2n vss {3.6f*cfactor}    ; with the unit current, sets the trim range
Ncap_n2n vss x2n vss vss nmos_lvt l=20n nfin=2 m=12    ; gate load, falls from fast to slow against Cx
Ncap_p2n vdd x2n vdd vdd pmos_lvt l=20n nfin=2 m=12    ; gate load, falls from fast to slow against Cx
Cw_x2n x2n vss {0.15f*cfactor*wirescale}
Nsw_n3n x3n x2n sn3n vss nmos_lvt l=20n nfin=16    ; switch drop small against the leg current
Nsw_p3n x3n x2n sp3n vdd pmos_lvt l=20n nfin=16    ; switch drop small against the leg current
Nbase_n3n sn3n iref vss vss nmos_lvt l=20n nfin=1 m=229    ; large base, so the code swings the current by only 12 % and the end steps stay even
Ntrim_n3n0 sn3n gnb0 vss vss nmos_lvt l=20n nfin=1 m=1    ; bit 0, 1 unit
Ntrim_n3n1 sn3n gnb1 vss vss nmos_lvt l=20n nfin=1 m=2    ; bit 1, 2 units
Ntrim_n3n2 sn3n gnb2 vss vss nmos_lvt l=20n nfin=1 m=4    ; bit 2, 4 units
Ntrim_n3n3 sn3n gnb3 vss vss nmos_lvt l=20n nfin=1 m=8    ; bit 3, 8 units
Ntrim_n3n4 sn3n gnb4 vss vss nmos_lvt l=20n nfin=1 m=16    ; bit 4, 16 units
Ntrim_n3n5 sn3n gnb5 vss vss nmos_lvt l=20n nfin=1 m=32    ; bit 5, 32 units
Cw_sn3n sn3n vss {0.15f*cfactor*wirescale}
Nbase_p3n sp3n vbp vdd vdd pmos_lvt l=20n nfin=1 m=228    ; large base, so the code swings the current by only 12 % and the end steps stay even
Ntrim_p3n0 sp3n gp0 vdd vdd pmos_lvt l=20n nfin=1 m=1    ; bit 0, 1 unit
Ntrim_p3n1 sp3n gp1 vdd vdd pmos_lvt l=20n nfin=1 m=2    ; bit 1, 2 units
Ntrim_p3n2 sp3n gp2 vdd vdd pmos_lvt l=20n nfin=1 m=4    ; bit 2, 4 units
Ntrim_p3n3 sp3n gp3 vdd vdd pmos_lvt l=20n nfin=1 m=8    ; bit 3, 8 units
Ntrim_p3n4 sp3n gp4 vdd vdd pmos_lvt l=20n nfin=1 m=16    ; bit 4, 16 units
Ntrim_p3n5 sp3n gp5 vdd vdd pmos_lvt l=20n nfin=1 m=32    ; bit 5, 32 units
Cw_sp3n sp3n vss {0.15f*cfactor*wirescale}
Cx_x3n x3n vss {3.6f*cfactor}    ; with the unit current, sets the trim range
Ncap_n3n vss x3n vss vss nmos_lvt l=20n nfin=2 m=12    ; gate load, falls from fast to slow against Cx
Ncap_p3n vdd x3n vdd vdd pmos_lvt l=20n nfin=2 m=12    ; gate load, falls from fast to slow against Cx
Cw_x3n x3n vss {0.15f*cfactor*wirescale}
Nout_nn outn x3n vss vss nmos_lvt l=20n nfin=4    ; restores the edge into the qtrim input
Nout_pn outn x3n vdd vdd pmos_lvt l=20n nfin=4    ; restores the edge into the qtrim input

.ends dcc
