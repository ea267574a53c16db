* Behavioural stand-in for lane bring-up only, never part of the product.
.subckt mux4 dp0 dp1 dp2 dp3 dn0 dn1 dn2 dn3 ck0 ck90 ck180 ck270 outp outn vdd vss
Bs0 s0 vss V = 0.25*(1+tanh(30*(v(ck0)-0.35)))*(1+tanh(30*(v(ck270)-0.35)))
Bs1 s1 vss V = 0.25*(1+tanh(30*(v(ck90)-0.35)))*(1+tanh(30*(v(ck0)-0.35)))
Bs2 s2 vss V = 0.25*(1+tanh(30*(v(ck180)-0.35)))*(1+tanh(30*(v(ck90)-0.35)))
Bs3 s3 vss V = 0.25*(1+tanh(30*(v(ck270)-0.35)))*(1+tanh(30*(v(ck180)-0.35)))
Bp xp vss V = v(s0)*v(dp0)+v(s1)*v(dp1)+v(s2)*v(dp2)+v(s3)*v(dp3)
Bn xn vss V = v(s0)*v(dn0)+v(s1)*v(dn1)+v(s2)*v(dn2)+v(s3)*v(dn3)
Rp xp outp 1k
Rn xn outn 1k
Cp outp vss 4f
Cn outn vss 4f
Rdp0 dp0 vss 1meg
Rdp1 dp1 vss 1meg
Rdp2 dp2 vss 1meg
Rdp3 dp3 vss 1meg
Rdn0 dn0 vss 1meg
Rdn1 dn1 vss 1meg
Rdn2 dn2 vss 1meg
Rdn3 dn3 vss 1meg
.ends mux4
