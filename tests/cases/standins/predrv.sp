* Behavioural stand-in for lane bring-up only, never part of the product.
.subckt predrv inp inn outp outn bias vdd vss
Rref bias vss 10k
Bp xp vss V = v(vdd) - 0.175*(1 - tanh(12*(v(inp)-v(inn))))
Bn xn vss V = v(vdd) - 0.175*(1 + tanh(12*(v(inp)-v(inn))))
Rp xp outp 320
Rn xn outn 320
Cp outp vss 40f
Cn outn vss 40f
.ends predrv
