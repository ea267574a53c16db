.subckt drvseg cp cn pp pn ec ecb ep epb el elb bias txp txn vdd vss

* TAIL GATE SELECT
* Each leg has its own tail, and its enable only moves that tail's gate between bias and vss,
* so no switch sits in series with the current and the leg keeps the whole 0.3 V of headroom.
* The enables and their complements come from the logic's register block and never switch
* in operation.
NNgc bias ec gc vss nmos_lvt l=20n nfin=2        ; static pass, two fins since no PMOS helps it
NNoc gc ecb vss vss nmos_lvt l=20n nfin=1        ; holds the idle tail off
NNgp bias ep gp vss nmos_lvt l=20n nfin=2
NNop gp epb vss vss nmos_lvt l=20n nfin=1
NNgl bias el gl vss nmos_lvt l=20n nfin=2
NNol gl elb vss vss nmos_lvt l=20n nfin=1

* CURSOR LEG
NNcp txn cp sc vss nmos_lvt l=20n nfin=28    ; 1.6 fF gate, 0.15 V drop at 333 uA
NNcn txp cn sc vss nmos_lvt l=20n nfin=28
NNtc sc gc vss vss nmos_slvt l=20n nfin=30   ; 333 uA with 0.15 V across it

* POST-CURSOR LEG
NNpp txp pp sp vss nmos_lvt l=20n nfin=28    ; same as the cursor pair, so the pre-drivers see equal loads
NNpn txn pn sp vss nmos_lvt l=20n nfin=28
NNtp sp gp vss vss nmos_slvt l=20n nfin=30   ; matches the cursor tail

* LIFT LEG
* The dummy switch sits with vdd on its drain, so it is narrower than the data switches
* to put its source at the same level as theirs and keep the lift current equal.
NNls vdd vdd sl vss nmos_lvt l=20n nfin=16
NNtl sl gl vss vss nmos_slvt l=20n nfin=30   ; matches the cursor tail

* WIRE LOADS
Cw_gc gc vss {0.15f*cfactor*wirescale}
Cw_gp gp vss {0.15f*cfactor*wirescale}
Cw_gl gl vss {0.15f*cfactor*wirescale}
Cw_sc sc vss {0.15f*cfactor*wirescale}
Cw_sp sp vss {0.15f*cfactor*wirescale}
Cw_sl sl vss {0.15f*cfactor*wirescale}
.ends drvseg
