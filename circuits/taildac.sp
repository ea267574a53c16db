.subckt taildac iref c4 c3 c2 c1 c0 bias vdd vss

* REFERENCE
NNref iref iref vss vss nmos_lvt l=20n nfin=3    ; takes the 25 uA reference
NNmir pg iref vss vss nmos_lvt l=20n nfin=2      ; 16.7 uA into the PMOS diode
NPdio pg pg vdd vdd pmos_lvt l=20n nfin=10       ; 1.67 uA a fin, two fins an LSB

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
NPs4 d4 pg vdd vdd pmos_lvt l=20n nfin=32        ; 16 LSB
NPw4 bias c4b d4 vdd pmos_lvt l=20n nfin=32      ; series switch, drop kept small
NPs3 d3 pg vdd vdd pmos_lvt l=20n nfin=16
NPw3 bias c3b d3 vdd pmos_lvt l=20n nfin=16
NPs2 d2 pg vdd vdd pmos_lvt l=20n nfin=8
NPw2 bias c2b d2 vdd pmos_lvt l=20n nfin=8
NPs1 d1 pg vdd vdd pmos_lvt l=20n nfin=4
NPw1 bias c1b d1 vdd pmos_lvt l=20n nfin=4
NPs0 d0 pg vdd vdd pmos_lvt l=20n nfin=2
NPw0 bias c0b d0 vdd pmos_lvt l=20n nfin=2

* SEGMENT REPLICA
* A small copy of a segment's switch and tail. The switch gate sits at vdd like a pre-driver
* high level, so the replica tail sees the same drain voltage as the segment tails and the
* mirror holds although those tails run near triode. The replica switch is denser than the
* tail ratio because its drain sits at the bias level, well above the low pad.
* The DAC and replica run at 4/15 of a segment, and the decoupling is 200 fF, so bias charges
* within about 2 ns of power-up and settles long before the lane's first compared bit. With
* half the replica and 1 pF the driver current was still rising 20 ns after power-up.
NNrs bias vdd rs vss nmos_lvt l=20n nfin=6
NNrt rs bias vss vss nmos_slvt l=20n nfin=8      ; 4/15 of the segment tail
Cdec bias vss {200f*cfactor}                     ; holds bias against tail gate kicks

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
.ends taildac
