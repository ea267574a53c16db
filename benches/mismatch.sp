* Llavo mismatch bench, driver operating point
.include corner.spice
.include cells.spice
.include drawn.spice
.include levels.spice
.include nodeset.spice

.subckt benchinv a y vdd vss
NP y a vdd vdd pmos_lvt l=20n nfin=4
NN y a vss vss nmos_lvt l=20n nfin=3
.ends benchinv

* SUPPLIES
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Itail vdrv iref 25u

* DATA INTO THE PRE-DRIVERS
Vcp_src cp_src 0 dc {level_cp}
Vcn_src cn_src 0 dc {level_cn}
Vpp_src pp_src 0 dc {level_pp}
Vpn_src pn_src 0 dc {level_pn}
Rcp cp_src cp_in 50
Rcn cn_src cn_in 50
Rpp pp_src pp_in 50
Rpn pn_src pn_in 50
Xic cn_in mc vdd 0 benchinv
Xicb cp_in mcn vdd 0 benchinv
Xip pn_in mp vdd 0 benchinv
Xipb pp_in mpn vdd 0 benchinv
Ipdc vdd ipdc 25u
Ipdp vdd ipdp 25u
Xpdc mc mcn cp cn ipdc vdd 0 predrv
Xpdp mp mpn pp pn ipdp vdd 0 predrv

* TAIL CODE
Vtc4 tc4 0 dc {vdd*pin_tc4}
Vtc3 tc3 0 dc {vdd*pin_tc3}
Vtc2 tc2 0 dc {vdd*pin_tc2}
Vtc1 tc1 0 dc {vdd*pin_tc1}
Vtc0 tc0 0 dc {vdd*pin_tc0}

* SEGMENT ENABLES
Vec0 ec0 0 dc {vdd*pin_ec0}
Vecb0 ecb0 0 dc {vdd*pin_ecb0}
Vep0 ep0 0 dc {vdd*pin_ep0}
Vepb0 epb0 0 dc {vdd*pin_epb0}
Vel0 el0 0 dc {vdd*pin_el0}
Velb0 elb0 0 dc {vdd*pin_elb0}
Vec1 ec1 0 dc {vdd*pin_ec1}
Vecb1 ecb1 0 dc {vdd*pin_ecb1}
Vep1 ep1 0 dc {vdd*pin_ep1}
Vepb1 epb1 0 dc {vdd*pin_epb1}
Vel1 el1 0 dc {vdd*pin_el1}
Velb1 elb1 0 dc {vdd*pin_elb1}
Vec2 ec2 0 dc {vdd*pin_ec2}
Vecb2 ecb2 0 dc {vdd*pin_ecb2}
Vep2 ep2 0 dc {vdd*pin_ep2}
Vepb2 epb2 0 dc {vdd*pin_epb2}
Vel2 el2 0 dc {vdd*pin_el2}
Velb2 elb2 0 dc {vdd*pin_elb2}
Vec3 ec3 0 dc {vdd*pin_ec3}
Vecb3 ecb3 0 dc {vdd*pin_ecb3}
Vep3 ep3 0 dc {vdd*pin_ep3}
Vepb3 epb3 0 dc {vdd*pin_epb3}
Vel3 el3 0 dc {vdd*pin_el3}
Velb3 elb3 0 dc {vdd*pin_elb3}
Vec4 ec4 0 dc {vdd*pin_ec4}
Vecb4 ecb4 0 dc {vdd*pin_ecb4}
Vep4 ep4 0 dc {vdd*pin_ep4}
Vepb4 epb4 0 dc {vdd*pin_epb4}
Vel4 el4 0 dc {vdd*pin_el4}
Velb4 elb4 0 dc {vdd*pin_elb4}
Vec5 ec5 0 dc {vdd*pin_ec5}
Vecb5 ecb5 0 dc {vdd*pin_ecb5}
Vep5 ep5 0 dc {vdd*pin_ep5}
Vepb5 epb5 0 dc {vdd*pin_epb5}
Vel5 el5 0 dc {vdd*pin_el5}
Velb5 elb5 0 dc {vdd*pin_elb5}
Vec6 ec6 0 dc {vdd*pin_ec6}
Vecb6 ecb6 0 dc {vdd*pin_ecb6}
Vep6 ep6 0 dc {vdd*pin_ep6}
Vepb6 epb6 0 dc {vdd*pin_epb6}
Vel6 el6 0 dc {vdd*pin_el6}
Velb6 elb6 0 dc {vdd*pin_elb6}
Vec7 ec7 0 dc {vdd*pin_ec7}
Vecb7 ecb7 0 dc {vdd*pin_ecb7}
Vep7 ep7 0 dc {vdd*pin_ep7}
Vepb7 epb7 0 dc {vdd*pin_epb7}
Vel7 el7 0 dc {vdd*pin_el7}
Velb7 elb7 0 dc {vdd*pin_elb7}
Vec8 ec8 0 dc {vdd*pin_ec8}
Vecb8 ecb8 0 dc {vdd*pin_ecb8}
Vep8 ep8 0 dc {vdd*pin_ep8}
Vepb8 epb8 0 dc {vdd*pin_epb8}
Vel8 el8 0 dc {vdd*pin_el8}
Velb8 elb8 0 dc {vdd*pin_elb8}
Vec9 ec9 0 dc {vdd*pin_ec9}
Vecb9 ecb9 0 dc {vdd*pin_ecb9}
Vep9 ep9 0 dc {vdd*pin_ep9}
Vepb9 epb9 0 dc {vdd*pin_epb9}
Vel9 el9 0 dc {vdd*pin_el9}
Velb9 elb9 0 dc {vdd*pin_elb9}
Vec10 ec10 0 dc {vdd*pin_ec10}
Vecb10 ecb10 0 dc {vdd*pin_ecb10}
Vep10 ep10 0 dc {vdd*pin_ep10}
Vepb10 epb10 0 dc {vdd*pin_epb10}
Vel10 el10 0 dc {vdd*pin_el10}
Velb10 elb10 0 dc {vdd*pin_elb10}
Vec11 ec11 0 dc {vdd*pin_ec11}
Vecb11 ecb11 0 dc {vdd*pin_ecb11}
Vep11 ep11 0 dc {vdd*pin_ep11}
Vepb11 epb11 0 dc {vdd*pin_epb11}
Vel11 el11 0 dc {vdd*pin_el11}
Velb11 elb11 0 dc {vdd*pin_elb11}
Vec12 ec12 0 dc {vdd*pin_ec12}
Vecb12 ecb12 0 dc {vdd*pin_ecb12}
Vep12 ep12 0 dc {vdd*pin_ep12}
Vepb12 epb12 0 dc {vdd*pin_epb12}
Vel12 el12 0 dc {vdd*pin_el12}
Velb12 elb12 0 dc {vdd*pin_elb12}
Vec13 ec13 0 dc {vdd*pin_ec13}
Vecb13 ecb13 0 dc {vdd*pin_ecb13}
Vep13 ep13 0 dc {vdd*pin_ep13}
Vepb13 epb13 0 dc {vdd*pin_epb13}
Vel13 el13 0 dc {vdd*pin_el13}
Velb13 elb13 0 dc {vdd*pin_elb13}
Vec14 ec14 0 dc {vdd*pin_ec14}
Vecb14 ecb14 0 dc {vdd*pin_ecb14}
Vep14 ep14 0 dc {vdd*pin_ep14}
Vepb14 epb14 0 dc {vdd*pin_epb14}
Vel14 el14 0 dc {vdd*pin_el14}
Velb14 elb14 0 dc {vdd*pin_elb14}
Vec15 ec15 0 dc {vdd*pin_ec15}
Vecb15 ecb15 0 dc {vdd*pin_ecb15}
Vep15 ep15 0 dc {vdd*pin_ep15}
Vepb15 epb15 0 dc {vdd*pin_epb15}
Vel15 el15 0 dc {vdd*pin_el15}
Velb15 elb15 0 dc {vdd*pin_elb15}
Vec16 ec16 0 dc {vdd*pin_ec16}
Vecb16 ecb16 0 dc {vdd*pin_ecb16}
Vep16 ep16 0 dc {vdd*pin_ep16}
Vepb16 epb16 0 dc {vdd*pin_epb16}
Vel16 el16 0 dc {vdd*pin_el16}
Velb16 elb16 0 dc {vdd*pin_elb16}
Vec17 ec17 0 dc {vdd*pin_ec17}
Vecb17 ecb17 0 dc {vdd*pin_ecb17}
Vep17 ep17 0 dc {vdd*pin_ep17}
Vepb17 epb17 0 dc {vdd*pin_epb17}
Vel17 el17 0 dc {vdd*pin_el17}
Velb17 elb17 0 dc {vdd*pin_elb17}
Vec18 ec18 0 dc {vdd*pin_ec18}
Vecb18 ecb18 0 dc {vdd*pin_ecb18}
Vep18 ep18 0 dc {vdd*pin_ep18}
Vepb18 epb18 0 dc {vdd*pin_epb18}
Vel18 el18 0 dc {vdd*pin_el18}
Velb18 elb18 0 dc {vdd*pin_elb18}
Vec19 ec19 0 dc {vdd*pin_ec19}
Vecb19 ecb19 0 dc {vdd*pin_ecb19}
Vep19 ep19 0 dc {vdd*pin_ep19}
Vepb19 epb19 0 dc {vdd*pin_epb19}
Vel19 el19 0 dc {vdd*pin_el19}
Velb19 elb19 0 dc {vdd*pin_elb19}
Vec20 ec20 0 dc {vdd*pin_ec20}
Vecb20 ecb20 0 dc {vdd*pin_ecb20}
Vep20 ep20 0 dc {vdd*pin_ep20}
Vepb20 epb20 0 dc {vdd*pin_epb20}
Vel20 el20 0 dc {vdd*pin_el20}
Velb20 elb20 0 dc {vdd*pin_elb20}
Vec21 ec21 0 dc {vdd*pin_ec21}
Vecb21 ecb21 0 dc {vdd*pin_ecb21}
Vep21 ep21 0 dc {vdd*pin_ep21}
Vepb21 epb21 0 dc {vdd*pin_epb21}
Vel21 el21 0 dc {vdd*pin_el21}
Velb21 elb21 0 dc {vdd*pin_elb21}
Vec22 ec22 0 dc {vdd*pin_ec22}
Vecb22 ecb22 0 dc {vdd*pin_ecb22}
Vep22 ep22 0 dc {vdd*pin_ep22}
Vepb22 epb22 0 dc {vdd*pin_epb22}
Vel22 el22 0 dc {vdd*pin_el22}
Velb22 elb22 0 dc {vdd*pin_elb22}
Vec23 ec23 0 dc {vdd*pin_ec23}
Vecb23 ecb23 0 dc {vdd*pin_ecb23}
Vep23 ep23 0 dc {vdd*pin_ep23}
Vepb23 epb23 0 dc {vdd*pin_epb23}
Vel23 el23 0 dc {vdd*pin_el23}
Velb23 elb23 0 dc {vdd*pin_elb23}

* DRIVER
Xdrv cp cn pp pn
+ ec0 ecb0 ep0 epb0 el0 elb0 ec1 ecb1 ep1 epb1 el1 elb1 ec2 ecb2 ep2 epb2 el2 elb2 ec3 ecb3 ep3 epb3 el3 elb3
+ ec4 ecb4 ep4 epb4 el4 elb4 ec5 ecb5 ep5 epb5 el5 elb5 ec6 ecb6 ep6 epb6 el6 elb6 ec7 ecb7 ep7 epb7 el7 elb7
+ ec8 ecb8 ep8 epb8 el8 elb8 ec9 ecb9 ep9 epb9 el9 elb9 ec10 ecb10 ep10 epb10 el10 elb10 ec11 ecb11 ep11 epb11 el11 elb11
+ ec12 ecb12 ep12 epb12 el12 elb12 ec13 ecb13 ep13 epb13 el13 elb13 ec14 ecb14 ep14 epb14 el14 elb14 ec15 ecb15 ep15 epb15 el15 elb15
+ ec16 ecb16 ep16 epb16 el16 elb16 ec17 ecb17 ep17 epb17 el17 elb17 ec18 ecb18 ep18 epb18 el18 elb18 ec19 ecb19 ep19 epb19 el19 elb19
+ ec20 ecb20 ep20 epb20 el20 elb20 ec21 ecb21 ep21 epb21 el21 elb21 ec22 ecb22 ep22 epb22 el22 elb22 ec23 ecb23 ep23 epb23 el23 elb23
+ iref tc4 tc3 tc2 tc1 tc0 txp txn vdrv 0 driver_drawn

* PADS AND TERMINATION
Xpadp txp 0 pad
Xpadn txn 0 pad
Rtp txp ctap 50
Rtn txn ctap 50
Cctap ctap 0 10p

* The reference diodes are current-fed, so the shunt keeps the operating point from settling
* on a garbage solution. A seed starts from the nominal operating point (nodeset.spice), because
* from scratch one seed at typical found none.
.options klu rshunt=1e12

.control
op
wrnodev nodes.ic
echo "state0_txp = $&v(txp)"
echo "state0_txn = $&v(txn)"
let supply = -i(Vdrv)
echo "state0_supply = $&supply"
let cp_level = v(cp_src)
let cn_level = v(cn_src)
alter Vcp_src dc = cn_level
alter Vcn_src dc = cp_level
op
echo "state1_txp = $&v(txp)"
echo "state1_txn = $&v(txn)"
let supply = -i(Vdrv)
echo "state1_supply = $&supply"
.endc
.end
