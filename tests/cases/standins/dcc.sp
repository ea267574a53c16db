* Behavioural stand-in for lane bring-up only, never part of the product.
.subckt dcc ckp ckn c5 c4 c3 c2 c1 c0 iref outp outn vdd vss
Rref iref vss 10k
Bp xp vss V = v(vdd)*0.5*(1+tanh(30*(v(ckp)-0.5*v(vdd))))
Bn xn vss V = v(vdd)*0.5*(1+tanh(30*(v(ckn)-0.5*v(vdd))))
Rp xp outp 1k
Rn xn outn 1k
Cp outp vss 3f
Cn outn vss 3f
.ends dcc
