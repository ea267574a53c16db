.subckt dcc ckp ckn c5 c4 c3 c2 c1 c0 iref outp outn vdd vss

* BIAS
* iref is held by its own diode and feeds every NMOS leg gate. vbp is its copy for the PMOS legs.
Nref iref iref vss vss nmos_lvt l=20n nfin=55    ; about 0.45 uA a fin, one fin is one trim unit
Nmirror vbp iref vss vss nmos_lvt l=20n nfin=55    ; same density as the diode, 25 uA
Npdiode vbp vbp vdd vdd pmos_lvt l=20n nfin=55    ; same fin count so a PMOS unit matches an NMOS unit
* Small decoupling, so the bias settles within about 2 ns of start-up.
Cdec_n iref vss {25f*cfactor}
Cdec_p vbp vdd {25f*cfactor}
Cw_vbp vbp vss {0.15f*cfactor*wirescale}

* CODE LINES
* Each bit is buffered twice, cb for the complement and ct for the bit itself, so a code pin sees one
* small inverter. The drivers have one fin for every four units of their bit, which gives every line
* a fan-out of about six.
Ninv_n0 cb0 c0 vss vss nmos_lvt l=20n nfin=1
Ninv_p0 cb0 c0 vdd vdd pmos_lvt l=20n nfin=1
Nbuf_n0 ct0 cb0 vss vss nmos_lvt l=20n nfin=1
Nbuf_p0 ct0 cb0 vdd vdd pmos_lvt l=20n nfin=1
Cw_cb0 cb0 vss {0.15f*cfactor*wirescale}
Cw_ct0 ct0 vss {0.15f*cfactor*wirescale}
Ninv_n1 cb1 c1 vss vss nmos_lvt l=20n nfin=1
Ninv_p1 cb1 c1 vdd vdd pmos_lvt l=20n nfin=1
Nbuf_n1 ct1 cb1 vss vss nmos_lvt l=20n nfin=1
Nbuf_p1 ct1 cb1 vdd vdd pmos_lvt l=20n nfin=1
Cw_cb1 cb1 vss {0.15f*cfactor*wirescale}
Cw_ct1 ct1 vss {0.15f*cfactor*wirescale}
Ninv_n2 cb2 c2 vss vss nmos_lvt l=20n nfin=1
Ninv_p2 cb2 c2 vdd vdd pmos_lvt l=20n nfin=1
Nbuf_n2 ct2 cb2 vss vss nmos_lvt l=20n nfin=1
Nbuf_p2 ct2 cb2 vdd vdd pmos_lvt l=20n nfin=1
Cw_cb2 cb2 vss {0.15f*cfactor*wirescale}
Cw_ct2 ct2 vss {0.15f*cfactor*wirescale}
Ninv_n3 cb3 c3 vss vss nmos_lvt l=20n nfin=2
Ninv_p3 cb3 c3 vdd vdd pmos_lvt l=20n nfin=2
Nbuf_n3 ct3 cb3 vss vss nmos_lvt l=20n nfin=2
Nbuf_p3 ct3 cb3 vdd vdd pmos_lvt l=20n nfin=2
Cw_cb3 cb3 vss {0.15f*cfactor*wirescale}
Cw_ct3 ct3 vss {0.15f*cfactor*wirescale}
Ninv_n4 cb4 c4 vss vss nmos_lvt l=20n nfin=4
Ninv_p4 cb4 c4 vdd vdd pmos_lvt l=20n nfin=4
Nbuf_n4 ct4 cb4 vss vss nmos_lvt l=20n nfin=4
Nbuf_p4 ct4 cb4 vdd vdd pmos_lvt l=20n nfin=4
Cw_cb4 cb4 vss {0.15f*cfactor*wirescale}
Cw_ct4 ct4 vss {0.15f*cfactor*wirescale}
Ninv_n5 cb5 c5 vss vss nmos_lvt l=20n nfin=8
Ninv_p5 cb5 c5 vdd vdd pmos_lvt l=20n nfin=8
Nbuf_n5 ct5 cb5 vss vss nmos_lvt l=20n nfin=8
Nbuf_p5 ct5 cb5 vdd vdd pmos_lvt l=20n nfin=8
Cw_cb5 cb5 vss {0.15f*cfactor*wirescale}
Cw_ct5 ct5 vss {0.15f*cfactor*wirescale}

* STARVED STAGES
* Three starved inverters, then one output inverter. The rising edge of outp is set by the NMOS legs of
* stages 1 and 3 and the PMOS legs of stage 2, and the falling edge by the others. The legs on the rising
* path of outp follow the code and those on its falling path follow the complement, so a higher code
* raises the duty of outp.
* The complement side has one extra base unit so that both sides carry 332 units at code 32.
* Every leg gate stays on the bias. A trim group is switched by a series device between its legs and the
* starved node, driven by ct or cb, so a code step moves no gate charge on iref or vbp. The node between
* a leg and its switch is the shared diffusion of a two-device stack and has no wire load.
* An enabled group's inner node shares charge with the ramp, which raises the gain and steepens the end
* steps, so the base and Cx are larger than a plain starved stage would need.
* outn is the mirror image, so at code 32 both phases carry the same delay.
* outp
Nsw_n1p x1p ckp sn1p vss nmos_lvt l=20n nfin=16    ; switch drop small against the leg current
Nsw_p1p x1p ckp sp1p vdd pmos_lvt l=20n nfin=16    ; switch drop small against the leg current
Nbase_n1p sn1p iref vss vss nmos_lvt l=20n nfin=1 m=300    ; large base, so the code swings each side's current by only 10 %
Ntrim_n1p0 tn1p0 iref vss vss nmos_lvt l=20n nfin=1 m=1    ; bit 0, 1 unit
Nsel_n1p0 sn1p ct0 tn1p0 vss nmos_lvt l=20n nfin=1 m=1    ; one fin a leg, so every unit is the same stack
Ntrim_n1p1 tn1p1 iref vss vss nmos_lvt l=20n nfin=1 m=2    ; bit 1, 2 units
Nsel_n1p1 sn1p ct1 tn1p1 vss nmos_lvt l=20n nfin=1 m=2    ; one fin a leg, so every unit is the same stack
Ntrim_n1p2 tn1p2 iref vss vss nmos_lvt l=20n nfin=1 m=4    ; bit 2, 4 units
Nsel_n1p2 sn1p ct2 tn1p2 vss nmos_lvt l=20n nfin=1 m=4    ; one fin a leg, so every unit is the same stack
Ntrim_n1p3 tn1p3 iref vss vss nmos_lvt l=20n nfin=1 m=8    ; bit 3, 8 units
Nsel_n1p3 sn1p ct3 tn1p3 vss nmos_lvt l=20n nfin=1 m=8    ; one fin a leg, so every unit is the same stack
Ntrim_n1p4 tn1p4 iref vss vss nmos_lvt l=20n nfin=1 m=16    ; bit 4, 16 units
Nsel_n1p4 sn1p ct4 tn1p4 vss nmos_lvt l=20n nfin=1 m=16    ; one fin a leg, so every unit is the same stack
Ntrim_n1p5 tn1p5 iref vss vss nmos_lvt l=20n nfin=1 m=32    ; bit 5, 32 units
Nsel_n1p5 sn1p ct5 tn1p5 vss nmos_lvt l=20n nfin=1 m=32    ; one fin a leg, so every unit is the same stack
Cw_sn1p sn1p vss {0.15f*cfactor*wirescale}
Nbase_p1p sp1p vbp vdd vdd pmos_lvt l=20n nfin=1 m=301    ; large base, so the code swings each side's current by only 10 %
Ntrim_p1p0 tp1p0 vbp vdd vdd pmos_lvt l=20n nfin=1 m=1    ; bit 0, 1 unit
Nsel_p1p0 sp1p ct0 tp1p0 vdd pmos_lvt l=20n nfin=1 m=1    ; one fin a leg, so every unit is the same stack
Ntrim_p1p1 tp1p1 vbp vdd vdd pmos_lvt l=20n nfin=1 m=2    ; bit 1, 2 units
Nsel_p1p1 sp1p ct1 tp1p1 vdd pmos_lvt l=20n nfin=1 m=2    ; one fin a leg, so every unit is the same stack
Ntrim_p1p2 tp1p2 vbp vdd vdd pmos_lvt l=20n nfin=1 m=4    ; bit 2, 4 units
Nsel_p1p2 sp1p ct2 tp1p2 vdd pmos_lvt l=20n nfin=1 m=4    ; one fin a leg, so every unit is the same stack
Ntrim_p1p3 tp1p3 vbp vdd vdd pmos_lvt l=20n nfin=1 m=8    ; bit 3, 8 units
Nsel_p1p3 sp1p ct3 tp1p3 vdd pmos_lvt l=20n nfin=1 m=8    ; one fin a leg, so every unit is the same stack
Ntrim_p1p4 tp1p4 vbp vdd vdd pmos_lvt l=20n nfin=1 m=16    ; bit 4, 16 units
Nsel_p1p4 sp1p ct4 tp1p4 vdd pmos_lvt l=20n nfin=1 m=16    ; one fin a leg, so every unit is the same stack
Ntrim_p1p5 tp1p5 vbp vdd vdd pmos_lvt l=20n nfin=1 m=32    ; bit 5, 32 units
Nsel_p1p5 sp1p ct5 tp1p5 vdd pmos_lvt l=20n nfin=1 m=32    ; one fin a leg, so every unit is the same stack
Cw_sp1p sp1p vss {0.15f*cfactor*wirescale}
Cx_x1p x1p vss {4.8f*cfactor}    ; with the unit current and the base, sets the trim range
Ncap_n1p dn1p x1p vss vss nmos_lvt l=20n nfin=2 m=12    ; gate load, falls from fast to slow against Cx
Nhold_n1p dn1p vss vdd vss nmos_lvt l=20n nfin=1    ; never on, holds the load's drain just off its rail, where the solver met a singular matrix at fast
Ncap_p1p dp1p x1p vdd vdd pmos_lvt l=20n nfin=2 m=12    ; gate load, falls from fast to slow against Cx
Nhold_p1p dp1p vdd vss vdd pmos_lvt l=20n nfin=1    ; never on, holds the load's drain just off its rail, where the solver met a singular matrix at fast
Cw_x1p x1p vss {0.15f*cfactor*wirescale}
Nsw_n2p x2p x1p sn2p vss nmos_lvt l=20n nfin=16    ; switch drop small against the leg current
Nsw_p2p x2p x1p sp2p vdd pmos_lvt l=20n nfin=16    ; switch drop small against the leg current
Nbase_n2p sn2p iref vss vss nmos_lvt l=20n nfin=1 m=301    ; large base, so the code swings each side's current by only 10 %
Ntrim_n2p0 tn2p0 iref vss vss nmos_lvt l=20n nfin=1 m=1    ; bit 0, 1 unit
Nsel_n2p0 sn2p cb0 tn2p0 vss nmos_lvt l=20n nfin=1 m=1    ; one fin a leg, so every unit is the same stack
Ntrim_n2p1 tn2p1 iref vss vss nmos_lvt l=20n nfin=1 m=2    ; bit 1, 2 units
Nsel_n2p1 sn2p cb1 tn2p1 vss nmos_lvt l=20n nfin=1 m=2    ; one fin a leg, so every unit is the same stack
Ntrim_n2p2 tn2p2 iref vss vss nmos_lvt l=20n nfin=1 m=4    ; bit 2, 4 units
Nsel_n2p2 sn2p cb2 tn2p2 vss nmos_lvt l=20n nfin=1 m=4    ; one fin a leg, so every unit is the same stack
Ntrim_n2p3 tn2p3 iref vss vss nmos_lvt l=20n nfin=1 m=8    ; bit 3, 8 units
Nsel_n2p3 sn2p cb3 tn2p3 vss nmos_lvt l=20n nfin=1 m=8    ; one fin a leg, so every unit is the same stack
Ntrim_n2p4 tn2p4 iref vss vss nmos_lvt l=20n nfin=1 m=16    ; bit 4, 16 units
Nsel_n2p4 sn2p cb4 tn2p4 vss nmos_lvt l=20n nfin=1 m=16    ; one fin a leg, so every unit is the same stack
Ntrim_n2p5 tn2p5 iref vss vss nmos_lvt l=20n nfin=1 m=32    ; bit 5, 32 units
Nsel_n2p5 sn2p cb5 tn2p5 vss nmos_lvt l=20n nfin=1 m=32    ; one fin a leg, so every unit is the same stack
Cw_sn2p sn2p vss {0.15f*cfactor*wirescale}
Nbase_p2p sp2p vbp vdd vdd pmos_lvt l=20n nfin=1 m=300    ; large base, so the code swings each side's current by only 10 %
Ntrim_p2p0 tp2p0 vbp vdd vdd pmos_lvt l=20n nfin=1 m=1    ; bit 0, 1 unit
Nsel_p2p0 sp2p cb0 tp2p0 vdd pmos_lvt l=20n nfin=1 m=1    ; one fin a leg, so every unit is the same stack
Ntrim_p2p1 tp2p1 vbp vdd vdd pmos_lvt l=20n nfin=1 m=2    ; bit 1, 2 units
Nsel_p2p1 sp2p cb1 tp2p1 vdd pmos_lvt l=20n nfin=1 m=2    ; one fin a leg, so every unit is the same stack
Ntrim_p2p2 tp2p2 vbp vdd vdd pmos_lvt l=20n nfin=1 m=4    ; bit 2, 4 units
Nsel_p2p2 sp2p cb2 tp2p2 vdd pmos_lvt l=20n nfin=1 m=4    ; one fin a leg, so every unit is the same stack
Ntrim_p2p3 tp2p3 vbp vdd vdd pmos_lvt l=20n nfin=1 m=8    ; bit 3, 8 units
Nsel_p2p3 sp2p cb3 tp2p3 vdd pmos_lvt l=20n nfin=1 m=8    ; one fin a leg, so every unit is the same stack
Ntrim_p2p4 tp2p4 vbp vdd vdd pmos_lvt l=20n nfin=1 m=16    ; bit 4, 16 units
Nsel_p2p4 sp2p cb4 tp2p4 vdd pmos_lvt l=20n nfin=1 m=16    ; one fin a leg, so every unit is the same stack
Ntrim_p2p5 tp2p5 vbp vdd vdd pmos_lvt l=20n nfin=1 m=32    ; bit 5, 32 units
Nsel_p2p5 sp2p cb5 tp2p5 vdd pmos_lvt l=20n nfin=1 m=32    ; one fin a leg, so every unit is the same stack
Cw_sp2p sp2p vss {0.15f*cfactor*wirescale}
Cx_x2p x2p vss {4.8f*cfactor}    ; with the unit current and the base, sets the trim range
Ncap_n2p dn2p x2p vss vss nmos_lvt l=20n nfin=2 m=12    ; gate load, falls from fast to slow against Cx
Nhold_n2p dn2p vss vdd vss nmos_lvt l=20n nfin=1    ; never on, holds the load's drain just off its rail, where the solver met a singular matrix at fast
Ncap_p2p dp2p x2p vdd vdd pmos_lvt l=20n nfin=2 m=12    ; gate load, falls from fast to slow against Cx
Nhold_p2p dp2p vdd vss vdd pmos_lvt l=20n nfin=1    ; never on, holds the load's drain just off its rail, where the solver met a singular matrix at fast
Cw_x2p x2p vss {0.15f*cfactor*wirescale}
Nsw_n3p x3p x2p sn3p vss nmos_lvt l=20n nfin=16    ; switch drop small against the leg current
Nsw_p3p x3p x2p sp3p vdd pmos_lvt l=20n nfin=16    ; switch drop small against the leg current
Nbase_n3p sn3p iref vss vss nmos_lvt l=20n nfin=1 m=300    ; large base, so the code swings each side's current by only 10 %
Ntrim_n3p0 tn3p0 iref vss vss nmos_lvt l=20n nfin=1 m=1    ; bit 0, 1 unit
Nsel_n3p0 sn3p ct0 tn3p0 vss nmos_lvt l=20n nfin=1 m=1    ; one fin a leg, so every unit is the same stack
Ntrim_n3p1 tn3p1 iref vss vss nmos_lvt l=20n nfin=1 m=2    ; bit 1, 2 units
Nsel_n3p1 sn3p ct1 tn3p1 vss nmos_lvt l=20n nfin=1 m=2    ; one fin a leg, so every unit is the same stack
Ntrim_n3p2 tn3p2 iref vss vss nmos_lvt l=20n nfin=1 m=4    ; bit 2, 4 units
Nsel_n3p2 sn3p ct2 tn3p2 vss nmos_lvt l=20n nfin=1 m=4    ; one fin a leg, so every unit is the same stack
Ntrim_n3p3 tn3p3 iref vss vss nmos_lvt l=20n nfin=1 m=8    ; bit 3, 8 units
Nsel_n3p3 sn3p ct3 tn3p3 vss nmos_lvt l=20n nfin=1 m=8    ; one fin a leg, so every unit is the same stack
Ntrim_n3p4 tn3p4 iref vss vss nmos_lvt l=20n nfin=1 m=16    ; bit 4, 16 units
Nsel_n3p4 sn3p ct4 tn3p4 vss nmos_lvt l=20n nfin=1 m=16    ; one fin a leg, so every unit is the same stack
Ntrim_n3p5 tn3p5 iref vss vss nmos_lvt l=20n nfin=1 m=32    ; bit 5, 32 units
Nsel_n3p5 sn3p ct5 tn3p5 vss nmos_lvt l=20n nfin=1 m=32    ; one fin a leg, so every unit is the same stack
Cw_sn3p sn3p vss {0.15f*cfactor*wirescale}
Nbase_p3p sp3p vbp vdd vdd pmos_lvt l=20n nfin=1 m=301    ; large base, so the code swings each side's current by only 10 %
Ntrim_p3p0 tp3p0 vbp vdd vdd pmos_lvt l=20n nfin=1 m=1    ; bit 0, 1 unit
Nsel_p3p0 sp3p ct0 tp3p0 vdd pmos_lvt l=20n nfin=1 m=1    ; one fin a leg, so every unit is the same stack
Ntrim_p3p1 tp3p1 vbp vdd vdd pmos_lvt l=20n nfin=1 m=2    ; bit 1, 2 units
Nsel_p3p1 sp3p ct1 tp3p1 vdd pmos_lvt l=20n nfin=1 m=2    ; one fin a leg, so every unit is the same stack
Ntrim_p3p2 tp3p2 vbp vdd vdd pmos_lvt l=20n nfin=1 m=4    ; bit 2, 4 units
Nsel_p3p2 sp3p ct2 tp3p2 vdd pmos_lvt l=20n nfin=1 m=4    ; one fin a leg, so every unit is the same stack
Ntrim_p3p3 tp3p3 vbp vdd vdd pmos_lvt l=20n nfin=1 m=8    ; bit 3, 8 units
Nsel_p3p3 sp3p ct3 tp3p3 vdd pmos_lvt l=20n nfin=1 m=8    ; one fin a leg, so every unit is the same stack
Ntrim_p3p4 tp3p4 vbp vdd vdd pmos_lvt l=20n nfin=1 m=16    ; bit 4, 16 units
Nsel_p3p4 sp3p ct4 tp3p4 vdd pmos_lvt l=20n nfin=1 m=16    ; one fin a leg, so every unit is the same stack
Ntrim_p3p5 tp3p5 vbp vdd vdd pmos_lvt l=20n nfin=1 m=32    ; bit 5, 32 units
Nsel_p3p5 sp3p ct5 tp3p5 vdd pmos_lvt l=20n nfin=1 m=32    ; one fin a leg, so every unit is the same stack
Cw_sp3p sp3p vss {0.15f*cfactor*wirescale}
Cx_x3p x3p vss {4.8f*cfactor}    ; with the unit current and the base, sets the trim range
Ncap_n3p dn3p x3p vss vss nmos_lvt l=20n nfin=2 m=12    ; gate load, falls from fast to slow against Cx
Nhold_n3p dn3p vss vdd vss nmos_lvt l=20n nfin=1    ; never on, holds the load's drain just off its rail, where the solver met a singular matrix at fast
Ncap_p3p dp3p x3p vdd vdd pmos_lvt l=20n nfin=2 m=12    ; gate load, falls from fast to slow against Cx
Nhold_p3p dp3p vdd vss vdd pmos_lvt l=20n nfin=1    ; never on, holds the load's drain just off its rail, where the solver met a singular matrix at fast
Cw_x3p x3p vss {0.15f*cfactor*wirescale}
Nout_np outp x3p vss vss nmos_lvt l=20n nfin=4    ; restores the edge into the qtrim input
Nout_pp outp x3p vdd vdd pmos_lvt l=20n nfin=4    ; restores the edge into the qtrim input

* outn
Nsw_n1n x1n ckn sn1n vss nmos_lvt l=20n nfin=16    ; switch drop small against the leg current
Nsw_p1n x1n ckn sp1n vdd pmos_lvt l=20n nfin=16    ; switch drop small against the leg current
Nbase_n1n sn1n iref vss vss nmos_lvt l=20n nfin=1 m=301    ; large base, so the code swings each side's current by only 10 %
Ntrim_n1n0 tn1n0 iref vss vss nmos_lvt l=20n nfin=1 m=1    ; bit 0, 1 unit
Nsel_n1n0 sn1n cb0 tn1n0 vss nmos_lvt l=20n nfin=1 m=1    ; one fin a leg, so every unit is the same stack
Ntrim_n1n1 tn1n1 iref vss vss nmos_lvt l=20n nfin=1 m=2    ; bit 1, 2 units
Nsel_n1n1 sn1n cb1 tn1n1 vss nmos_lvt l=20n nfin=1 m=2    ; one fin a leg, so every unit is the same stack
Ntrim_n1n2 tn1n2 iref vss vss nmos_lvt l=20n nfin=1 m=4    ; bit 2, 4 units
Nsel_n1n2 sn1n cb2 tn1n2 vss nmos_lvt l=20n nfin=1 m=4    ; one fin a leg, so every unit is the same stack
Ntrim_n1n3 tn1n3 iref vss vss nmos_lvt l=20n nfin=1 m=8    ; bit 3, 8 units
Nsel_n1n3 sn1n cb3 tn1n3 vss nmos_lvt l=20n nfin=1 m=8    ; one fin a leg, so every unit is the same stack
Ntrim_n1n4 tn1n4 iref vss vss nmos_lvt l=20n nfin=1 m=16    ; bit 4, 16 units
Nsel_n1n4 sn1n cb4 tn1n4 vss nmos_lvt l=20n nfin=1 m=16    ; one fin a leg, so every unit is the same stack
Ntrim_n1n5 tn1n5 iref vss vss nmos_lvt l=20n nfin=1 m=32    ; bit 5, 32 units
Nsel_n1n5 sn1n cb5 tn1n5 vss nmos_lvt l=20n nfin=1 m=32    ; one fin a leg, so every unit is the same stack
Cw_sn1n sn1n vss {0.15f*cfactor*wirescale}
Nbase_p1n sp1n vbp vdd vdd pmos_lvt l=20n nfin=1 m=300    ; large base, so the code swings each side's current by only 10 %
Ntrim_p1n0 tp1n0 vbp vdd vdd pmos_lvt l=20n nfin=1 m=1    ; bit 0, 1 unit
Nsel_p1n0 sp1n cb0 tp1n0 vdd pmos_lvt l=20n nfin=1 m=1    ; one fin a leg, so every unit is the same stack
Ntrim_p1n1 tp1n1 vbp vdd vdd pmos_lvt l=20n nfin=1 m=2    ; bit 1, 2 units
Nsel_p1n1 sp1n cb1 tp1n1 vdd pmos_lvt l=20n nfin=1 m=2    ; one fin a leg, so every unit is the same stack
Ntrim_p1n2 tp1n2 vbp vdd vdd pmos_lvt l=20n nfin=1 m=4    ; bit 2, 4 units
Nsel_p1n2 sp1n cb2 tp1n2 vdd pmos_lvt l=20n nfin=1 m=4    ; one fin a leg, so every unit is the same stack
Ntrim_p1n3 tp1n3 vbp vdd vdd pmos_lvt l=20n nfin=1 m=8    ; bit 3, 8 units
Nsel_p1n3 sp1n cb3 tp1n3 vdd pmos_lvt l=20n nfin=1 m=8    ; one fin a leg, so every unit is the same stack
Ntrim_p1n4 tp1n4 vbp vdd vdd pmos_lvt l=20n nfin=1 m=16    ; bit 4, 16 units
Nsel_p1n4 sp1n cb4 tp1n4 vdd pmos_lvt l=20n nfin=1 m=16    ; one fin a leg, so every unit is the same stack
Ntrim_p1n5 tp1n5 vbp vdd vdd pmos_lvt l=20n nfin=1 m=32    ; bit 5, 32 units
Nsel_p1n5 sp1n cb5 tp1n5 vdd pmos_lvt l=20n nfin=1 m=32    ; one fin a leg, so every unit is the same stack
Cw_sp1n sp1n vss {0.15f*cfactor*wirescale}
Cx_x1n x1n vss {4.8f*cfactor}    ; with the unit current and the base, sets the trim range
Ncap_n1n dn1n x1n vss vss nmos_lvt l=20n nfin=2 m=12    ; gate load, falls from fast to slow against Cx
Nhold_n1n dn1n vss vdd vss nmos_lvt l=20n nfin=1    ; never on, holds the load's drain just off its rail, where the solver met a singular matrix at fast
Ncap_p1n dp1n x1n vdd vdd pmos_lvt l=20n nfin=2 m=12    ; gate load, falls from fast to slow against Cx
Nhold_p1n dp1n vdd vss vdd pmos_lvt l=20n nfin=1    ; never on, holds the load's drain just off its rail, where the solver met a singular matrix at fast
Cw_x1n x1n vss {0.15f*cfactor*wirescale}
Nsw_n2n x2n x1n sn2n vss nmos_lvt l=20n nfin=16    ; switch drop small against the leg current
Nsw_p2n x2n x1n sp2n vdd pmos_lvt l=20n nfin=16    ; switch drop small against the leg current
Nbase_n2n sn2n iref vss vss nmos_lvt l=20n nfin=1 m=300    ; large base, so the code swings each side's current by only 10 %
Ntrim_n2n0 tn2n0 iref vss vss nmos_lvt l=20n nfin=1 m=1    ; bit 0, 1 unit
Nsel_n2n0 sn2n ct0 tn2n0 vss nmos_lvt l=20n nfin=1 m=1    ; one fin a leg, so every unit is the same stack
Ntrim_n2n1 tn2n1 iref vss vss nmos_lvt l=20n nfin=1 m=2    ; bit 1, 2 units
Nsel_n2n1 sn2n ct1 tn2n1 vss nmos_lvt l=20n nfin=1 m=2    ; one fin a leg, so every unit is the same stack
Ntrim_n2n2 tn2n2 iref vss vss nmos_lvt l=20n nfin=1 m=4    ; bit 2, 4 units
Nsel_n2n2 sn2n ct2 tn2n2 vss nmos_lvt l=20n nfin=1 m=4    ; one fin a leg, so every unit is the same stack
Ntrim_n2n3 tn2n3 iref vss vss nmos_lvt l=20n nfin=1 m=8    ; bit 3, 8 units
Nsel_n2n3 sn2n ct3 tn2n3 vss nmos_lvt l=20n nfin=1 m=8    ; one fin a leg, so every unit is the same stack
Ntrim_n2n4 tn2n4 iref vss vss nmos_lvt l=20n nfin=1 m=16    ; bit 4, 16 units
Nsel_n2n4 sn2n ct4 tn2n4 vss nmos_lvt l=20n nfin=1 m=16    ; one fin a leg, so every unit is the same stack
Ntrim_n2n5 tn2n5 iref vss vss nmos_lvt l=20n nfin=1 m=32    ; bit 5, 32 units
Nsel_n2n5 sn2n ct5 tn2n5 vss nmos_lvt l=20n nfin=1 m=32    ; one fin a leg, so every unit is the same stack
Cw_sn2n sn2n vss {0.15f*cfactor*wirescale}
Nbase_p2n sp2n vbp vdd vdd pmos_lvt l=20n nfin=1 m=301    ; large base, so the code swings each side's current by only 10 %
Ntrim_p2n0 tp2n0 vbp vdd vdd pmos_lvt l=20n nfin=1 m=1    ; bit 0, 1 unit
Nsel_p2n0 sp2n ct0 tp2n0 vdd pmos_lvt l=20n nfin=1 m=1    ; one fin a leg, so every unit is the same stack
Ntrim_p2n1 tp2n1 vbp vdd vdd pmos_lvt l=20n nfin=1 m=2    ; bit 1, 2 units
Nsel_p2n1 sp2n ct1 tp2n1 vdd pmos_lvt l=20n nfin=1 m=2    ; one fin a leg, so every unit is the same stack
Ntrim_p2n2 tp2n2 vbp vdd vdd pmos_lvt l=20n nfin=1 m=4    ; bit 2, 4 units
Nsel_p2n2 sp2n ct2 tp2n2 vdd pmos_lvt l=20n nfin=1 m=4    ; one fin a leg, so every unit is the same stack
Ntrim_p2n3 tp2n3 vbp vdd vdd pmos_lvt l=20n nfin=1 m=8    ; bit 3, 8 units
Nsel_p2n3 sp2n ct3 tp2n3 vdd pmos_lvt l=20n nfin=1 m=8    ; one fin a leg, so every unit is the same stack
Ntrim_p2n4 tp2n4 vbp vdd vdd pmos_lvt l=20n nfin=1 m=16    ; bit 4, 16 units
Nsel_p2n4 sp2n ct4 tp2n4 vdd pmos_lvt l=20n nfin=1 m=16    ; one fin a leg, so every unit is the same stack
Ntrim_p2n5 tp2n5 vbp vdd vdd pmos_lvt l=20n nfin=1 m=32    ; bit 5, 32 units
Nsel_p2n5 sp2n ct5 tp2n5 vdd pmos_lvt l=20n nfin=1 m=32    ; one fin a leg, so every unit is the same stack
Cw_sp2n sp2n vss {0.15f*cfactor*wirescale}
Cx_x2n x2n vss {4.8f*cfactor}    ; with the unit current and the base, sets the trim range
Ncap_n2n dn2n x2n vss vss nmos_lvt l=20n nfin=2 m=12    ; gate load, falls from fast to slow against Cx
Nhold_n2n dn2n vss vdd vss nmos_lvt l=20n nfin=1    ; never on, holds the load's drain just off its rail, where the solver met a singular matrix at fast
Ncap_p2n dp2n x2n vdd vdd pmos_lvt l=20n nfin=2 m=12    ; gate load, falls from fast to slow against Cx
Nhold_p2n dp2n vdd vss vdd pmos_lvt l=20n nfin=1    ; never on, holds the load's drain just off its rail, where the solver met a singular matrix at fast
Cw_x2n x2n vss {0.15f*cfactor*wirescale}
Nsw_n3n x3n x2n sn3n vss nmos_lvt l=20n nfin=16    ; switch drop small against the leg current
Nsw_p3n x3n x2n sp3n vdd pmos_lvt l=20n nfin=16    ; switch drop small against the leg current
Nbase_n3n sn3n iref vss vss nmos_lvt l=20n nfin=1 m=301    ; large base, so the code swings each side's current by only 10 %
Ntrim_n3n0 tn3n0 iref vss vss nmos_lvt l=20n nfin=1 m=1    ; bit 0, 1 unit
Nsel_n3n0 sn3n cb0 tn3n0 vss nmos_lvt l=20n nfin=1 m=1    ; one fin a leg, so every unit is the same stack
Ntrim_n3n1 tn3n1 iref vss vss nmos_lvt l=20n nfin=1 m=2    ; bit 1, 2 units
Nsel_n3n1 sn3n cb1 tn3n1 vss nmos_lvt l=20n nfin=1 m=2    ; one fin a leg, so every unit is the same stack
Ntrim_n3n2 tn3n2 iref vss vss nmos_lvt l=20n nfin=1 m=4    ; bit 2, 4 units
Nsel_n3n2 sn3n cb2 tn3n2 vss nmos_lvt l=20n nfin=1 m=4    ; one fin a leg, so every unit is the same stack
Ntrim_n3n3 tn3n3 iref vss vss nmos_lvt l=20n nfin=1 m=8    ; bit 3, 8 units
Nsel_n3n3 sn3n cb3 tn3n3 vss nmos_lvt l=20n nfin=1 m=8    ; one fin a leg, so every unit is the same stack
Ntrim_n3n4 tn3n4 iref vss vss nmos_lvt l=20n nfin=1 m=16    ; bit 4, 16 units
Nsel_n3n4 sn3n cb4 tn3n4 vss nmos_lvt l=20n nfin=1 m=16    ; one fin a leg, so every unit is the same stack
Ntrim_n3n5 tn3n5 iref vss vss nmos_lvt l=20n nfin=1 m=32    ; bit 5, 32 units
Nsel_n3n5 sn3n cb5 tn3n5 vss nmos_lvt l=20n nfin=1 m=32    ; one fin a leg, so every unit is the same stack
Cw_sn3n sn3n vss {0.15f*cfactor*wirescale}
Nbase_p3n sp3n vbp vdd vdd pmos_lvt l=20n nfin=1 m=300    ; large base, so the code swings each side's current by only 10 %
Ntrim_p3n0 tp3n0 vbp vdd vdd pmos_lvt l=20n nfin=1 m=1    ; bit 0, 1 unit
Nsel_p3n0 sp3n cb0 tp3n0 vdd pmos_lvt l=20n nfin=1 m=1    ; one fin a leg, so every unit is the same stack
Ntrim_p3n1 tp3n1 vbp vdd vdd pmos_lvt l=20n nfin=1 m=2    ; bit 1, 2 units
Nsel_p3n1 sp3n cb1 tp3n1 vdd pmos_lvt l=20n nfin=1 m=2    ; one fin a leg, so every unit is the same stack
Ntrim_p3n2 tp3n2 vbp vdd vdd pmos_lvt l=20n nfin=1 m=4    ; bit 2, 4 units
Nsel_p3n2 sp3n cb2 tp3n2 vdd pmos_lvt l=20n nfin=1 m=4    ; one fin a leg, so every unit is the same stack
Ntrim_p3n3 tp3n3 vbp vdd vdd pmos_lvt l=20n nfin=1 m=8    ; bit 3, 8 units
Nsel_p3n3 sp3n cb3 tp3n3 vdd pmos_lvt l=20n nfin=1 m=8    ; one fin a leg, so every unit is the same stack
Ntrim_p3n4 tp3n4 vbp vdd vdd pmos_lvt l=20n nfin=1 m=16    ; bit 4, 16 units
Nsel_p3n4 sp3n cb4 tp3n4 vdd pmos_lvt l=20n nfin=1 m=16    ; one fin a leg, so every unit is the same stack
Ntrim_p3n5 tp3n5 vbp vdd vdd pmos_lvt l=20n nfin=1 m=32    ; bit 5, 32 units
Nsel_p3n5 sp3n cb5 tp3n5 vdd pmos_lvt l=20n nfin=1 m=32    ; one fin a leg, so every unit is the same stack
Cw_sp3n sp3n vss {0.15f*cfactor*wirescale}
Cx_x3n x3n vss {4.8f*cfactor}    ; with the unit current and the base, sets the trim range
Ncap_n3n dn3n x3n vss vss nmos_lvt l=20n nfin=2 m=12    ; gate load, falls from fast to slow against Cx
Nhold_n3n dn3n vss vdd vss nmos_lvt l=20n nfin=1    ; never on, holds the load's drain just off its rail, where the solver met a singular matrix at fast
Ncap_p3n dp3n x3n vdd vdd pmos_lvt l=20n nfin=2 m=12    ; gate load, falls from fast to slow against Cx
Nhold_p3n dp3n vdd vss vdd pmos_lvt l=20n nfin=1    ; never on, holds the load's drain just off its rail, where the solver met a singular matrix at fast
Cw_x3n x3n vss {0.15f*cfactor*wirescale}
Nout_nn outn x3n vss vss nmos_lvt l=20n nfin=4    ; restores the edge into the qtrim input
Nout_pn outn x3n vdd vdd pmos_lvt l=20n nfin=4    ; restores the edge into the qtrim input

.ends dcc
