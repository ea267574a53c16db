.subckt taildac iref c4 c3 c2 c1 c0 bias vdd vss

* REFERENCE
* Each mirror runs at a low density over a source resistor. The ideal resistors carry no offset
* and halve the current's change for a millivolt of offset, and the wide devices draw small ones.
NNref iref iref sref vss nmos_lvt l=20n nfin=96     ; 0.26 uA a fin, offset sigma 3.1 mV
Rref sref vss {6k*rfactor}                         ; 0.15 V at 25 uA
NNmir pg iref smir vss nmos_lvt l=20n nfin=256     ; density of NNref, 66.7 uA into the PMOS diode
Rmir smir vss {2.25k*rfactor}                      ; 0.15 V, as Rref
NPdio pg pg sdio vdd pmos_slvt l=20n nfin=120      ; 0.56 uA a fin, SLVT keeps pg high for NNmir's drain
Rdio vdd sdio {1.2k*rfactor}                       ; 80 mV, what the sources' headroom allows at slow

* CODE INVERTERS
NPi4 c4b c4 vdd vdd pmos_rvt l=20n nfin=1
NNi4 c4b c4 vss vss nmos_rvt l=20n nfin=1
NPi3 c3b c3 vdd vdd pmos_rvt l=20n nfin=1
NNi3 c3b c3 vss vss nmos_rvt l=20n nfin=1
NPi2 c2b c2 vdd vdd pmos_rvt l=20n nfin=1
NNi2 c2b c2 vss vss nmos_rvt l=20n nfin=1
NPi1 c1b c1 vdd vdd pmos_rvt l=20n nfin=1
NNi1 c1b c1 vss vss nmos_rvt l=20n nfin=1
NPi0 c0b c0 vdd vdd pmos_rvt l=20n nfin=1
NNi0 c0b c0 vss vss nmos_rvt l=20n nfin=1

* BINARY SOURCES
* 12 fins and 6.67 uA an LSB, at the density and resistor drop of NPdio
NPs4 d4 pg e4 vdd pmos_slvt l=20n nfin=192         ; 16 LSB
Rs4 vdd e4 {750*rfactor}
NPw4 bias c4b d4 vdd pmos_lvt l=20n nfin=96        ; series switch, half the source fins keeps its drop small
NPs3 d3 pg e3 vdd pmos_slvt l=20n nfin=96
Rs3 vdd e3 {1.5k*rfactor}
NPw3 bias c3b d3 vdd pmos_lvt l=20n nfin=48
NPs2 d2 pg e2 vdd pmos_slvt l=20n nfin=48
Rs2 vdd e2 {3k*rfactor}
NPw2 bias c2b d2 vdd pmos_lvt l=20n nfin=24
NPs1 d1 pg e1 vdd pmos_slvt l=20n nfin=24
Rs1 vdd e1 {6k*rfactor}
NPw1 bias c1b d1 vdd pmos_lvt l=20n nfin=12
NPs0 d0 pg e0 vdd pmos_slvt l=20n nfin=12
Rs0 vdd e0 {12k*rfactor}
NPw0 bias c0b d0 vdd pmos_lvt l=20n nfin=6

* SEGMENT REPLICA
* A small copy of a segment's switch and tail. The switch gate sits at vdd like a pre-driver
* high level, so the replica tail sees the same drain voltage as the segment tails and the
* mirror holds although those tails run near triode. The replica switch is denser than the
* tail ratio because its drain sits at the bias level, well above the low pad.
* The replica tail's offset moves every segment tail, and it cannot take a source resistor that
* the segment tails lack, so it is sized for matching by its current alone (167 uA at code 25).
* With the lane's boosted reference the driver current is within 0.1 % of its final value about 4 ns
* after power-up at typical and slow, long before the lane's first compared bit. With a quarter
* of this replica and 1 pF the driver current was still rising 20 ns after power-up.
NNrs bias vdd rs vss nmos_lvt l=20n nfin=12
NNrt rs bias vss vss nmos_slvt l=20n nfin=16       ; 8/15 of the segment tail, offset sigma 7.5 mV
Cdec bias vss {200f*cfactor}                       ; holds bias against tail gate kicks

* WIRE LOADS
Cw_pg pg vss {0.15f*cfactor*wirescale}
Cw_c4b c4b vss {0.15f*cfactor*wirescale}
Cw_c3b c3b vss {0.15f*cfactor*wirescale}
Cw_c2b c2b vss {0.15f*cfactor*wirescale}
Cw_c1b c1b vss {0.15f*cfactor*wirescale}
Cw_c0b c0b vss {0.15f*cfactor*wirescale}
Cw_d4 d4 vss {0.15f*cfactor*wirescale}
Cw_d3 d3 vss {0.15f*cfactor*wirescale}
Cw_d2 d2 vss {0.15f*cfactor*wirescale}
Cw_d1 d1 vss {0.15f*cfactor*wirescale}
Cw_d0 d0 vss {0.15f*cfactor*wirescale}
Cw_rs rs vss {0.15f*cfactor*wirescale}
Cw_sref sref vss {0.15f*cfactor*wirescale}
Cw_smir smir vss {0.15f*cfactor*wirescale}
Cw_sdio sdio vss {0.15f*cfactor*wirescale}
Cw_e4 e4 vss {0.15f*cfactor*wirescale}
Cw_e3 e3 vss {0.15f*cfactor*wirescale}
Cw_e2 e2 vss {0.15f*cfactor*wirescale}
Cw_e1 e1 vss {0.15f*cfactor*wirescale}
Cw_e0 e0 vss {0.15f*cfactor*wirescale}
.ends taildac
