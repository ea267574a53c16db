.subckt monitor padp padn swap thr6 thr5 thr4 thr3 thr2 thr1 thr0 ph1 ph0 ck0 ck90 ck180 ck270 ckdiv4 rstn iref mon3 mon2 mon1 mon0 vdd vss

* FRONT END
Xswap padp padn swap sp sn vdd vss monswap
Xdac sp sn thr6 thr5 thr4 thr3 thr2 thr1 thr0 iref ap an vdd vss mondac
Xsa ap an clk dec decb vdd vss sa

* CLOCK AND DESERIALISER
Xclk ck0 ck90 ck180 ck270 ph1 ph0 clk vdd vss monclk
Xdes dec clk ckdiv4 ph1 ph0 rstn mon3 mon2 mon1 mon0 vdd vss mondes

* WIRE LOADS
Cw_sp sp vss {0.15f*cfactor*wirescale}
Cw_sn sn vss {0.15f*cfactor*wirescale}
Cw_ap ap vss {0.15f*cfactor*wirescale}
Cw_an an vss {0.15f*cfactor*wirescale}
Cw_clk clk vss {0.15f*cfactor*wirescale}
Cw_dec dec vss {0.15f*cfactor*wirescale}
Cw_decb decb vss {0.15f*cfactor*wirescale}

.ends monitor
