* made-up block for the slope checks of the iip3 bench: benches_cubic.spice
* with a fifth-order term, y = a1 x + a3 x^3 + a5 x^5
.subckt lna rfin rfout vdd vss trim[6] trim[5] trim[4] trim[3] trim[2] trim[1] trim[0]
rin rfin vss 50
bfifth drive vss v = {cubic_a1}*v(rfin, vss) + {cubic_a3}*v(rfin, vss)*v(rfin, vss)*v(rfin, vss) + {cubic_a5}*v(rfin, vss)*v(rfin, vss)*v(rfin, vss)*v(rfin, vss)*v(rfin, vss)
rout drive rfout 50
rbase vdd vss 900
gleg6 vdd vss trim[6] vss {64*1e-5/0.9}
gleg5 vdd vss trim[5] vss {32*1e-5/0.9}
gleg4 vdd vss trim[4] vss {16*1e-5/0.9}
gleg3 vdd vss trim[3] vss {8*1e-5/0.9}
gleg2 vdd vss trim[2] vss {4*1e-5/0.9}
gleg1 vdd vss trim[1] vss {2*1e-5/0.9}
gleg0 vdd vss trim[0] vss {1*1e-5/0.9}
.ends
