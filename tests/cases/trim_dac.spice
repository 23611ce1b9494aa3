* made-up block for the trim tests: 1 mA at 0.9 V and 27 C, and every set
* bit adds 2^bit units of 10 uA at 0.9 V
.subckt lna rfin rfout vdd vss trim[6] trim[5] trim[4] trim[3] trim[2] trim[1] trim[0]
rbase vdd vss 900 tc1=0.002
gleg6 vdd vss trim[6] vss {64*1e-5/0.9}
gleg5 vdd vss trim[5] vss {32*1e-5/0.9}
gleg4 vdd vss trim[4] vss {16*1e-5/0.9}
gleg3 vdd vss trim[3] vss {8*1e-5/0.9}
gleg2 vdd vss trim[2] vss {4*1e-5/0.9}
gleg1 vdd vss trim[1] vss {2*1e-5/0.9}
gleg0 vdd vss trim[0] vss {1*1e-5/0.9}
rin rfin vss 50
rout rfout vss 50
.ends
