* made-up block for the large-signal bench tests: 50 ohm input, y = a1 x +
* a3 x^3 of the input voltage behind 50 ohm at rfout, and the trim DAC of
* trim_dac.spice, so that the search ends on code 74 at 1.74 mA
.subckt lna rfin rfout vdd vss trim[6] trim[5] trim[4] trim[3] trim[2] trim[1] trim[0]
rin rfin vss 50
* ngspice takes x^3 and pow(x, 3) as |x|^3, so powers are written as products
bcubic drive vss v = {cubic_a1}*v(rfin, vss) + {cubic_a3}*v(rfin, vss)*v(rfin, vss)*v(rfin, vss)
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
