* made-up block for the admittance tests: the nets at b1 of the lna, one
* npn13G2, an ideal base bias and the trim legs of trim_dac.spice
.subckt lna rfin rfout vdd vss trim[6] trim[5] trim[4] trim[3] trim[2] trim[1] trim[0]
XCIN rfin b1 cap_cmim w=8.165e-05 l=8.165e-05 m=1
XQ1A c1 b1 vss vss npn13G2 Nx=8
XRL1 vdd c1 vss rppd w=2e-06 l=5.131e-06 m=1 b=0
XRF1 c1 f1 vss rppd w=1e-06 l=3.598e-06 m=1 b=0
XCF1 f1 b1 cap_cmim w=4.472e-05 l=4.472e-05 m=1
XRB1 pb1 b1 vss rppd w=5e-07 l=9.458e-06 m=1 b=0
XCG1 b1 gbl cap_cmim w=3.651e-05 l=3.651e-05 m=1
XRG1 gbl vss vss rppd w=5e-07 l=3.865e-05 m=1 b=0
XCOUT c1 rfout cap_cmim w=8.165e-05 l=8.165e-05 m=1
vpb1 pb1 vss dc 0.80
gleg6 vdd vss trim[6] vss {64*1e-5/0.9}
gleg5 vdd vss trim[5] vss {32*1e-5/0.9}
gleg4 vdd vss trim[4] vss {16*1e-5/0.9}
gleg3 vdd vss trim[3] vss {8*1e-5/0.9}
gleg2 vdd vss trim[2] vss {4*1e-5/0.9}
gleg1 vdd vss trim[1] vss {2*1e-5/0.9}
gleg0 vdd vss trim[0] vss {1*1e-5/0.9}
.ends
