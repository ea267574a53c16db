* Behavioural stand-in for lane bring-up only, never part of the product.
* Fixed 20 cursor and 4 post-cursor segments of 333 uA, whatever the enables say.
.subckt driver cp cn pp pn
+ ec0 ecb0 ep0 epb0 el0 elb0 ec1 ecb1 ep1 epb1 el1 elb1 ec2 ecb2 ep2 epb2 el2 elb2 ec3 ecb3 ep3 epb3 el3 elb3
+ ec4 ecb4 ep4 epb4 el4 elb4 ec5 ecb5 ep5 epb5 el5 elb5 ec6 ecb6 ep6 epb6 el6 elb6 ec7 ecb7 ep7 epb7 el7 elb7
+ ec8 ecb8 ep8 epb8 el8 elb8 ec9 ecb9 ep9 epb9 el9 elb9 ec10 ecb10 ep10 epb10 el10 elb10 ec11 ecb11 ep11 epb11 el11 elb11
+ ec12 ecb12 ep12 epb12 el12 elb12 ec13 ecb13 ep13 epb13 el13 elb13 ec14 ecb14 ep14 epb14 el14 elb14 ec15 ecb15 ep15 epb15 el15 elb15
+ ec16 ecb16 ep16 epb16 el16 elb16 ec17 ecb17 ep17 epb17 el17 elb17 ec18 ecb18 ep18 epb18 el18 elb18 ec19 ecb19 ep19 epb19 el19 elb19
+ ec20 ecb20 ep20 epb20 el20 elb20 ec21 ecb21 ep21 epb21 el21 elb21 ec22 ecb22 ep22 epb22 el22 elb22 ec23 ecb23 ep23 epb23 el23 elb23
+ iref tc4 tc3 tc2 tc1 tc0 txp txn vdd vss
Rref iref vss 10k
Bcn txn vss I = 20*333u*0.5*(1+tanh(15*(v(cp)-v(cn))))
Bcp txp vss I = 20*333u*0.5*(1-tanh(15*(v(cp)-v(cn))))
Bpp txp vss I = 4*333u*0.5*(1+tanh(15*(v(pp)-v(pn))))
Bpn txn vss I = 4*333u*0.5*(1-tanh(15*(v(pp)-v(pn))))
Rlp vdd txp 50
Rln vdd txn 50
Cp txp vss 100f
Cn txn vss 100f
.ends driver
