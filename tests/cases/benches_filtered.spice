* made-up block for the picks of the large-signal benches: benches_cubic.spice
* with first-order filters of 50 ohm and 1.18 pF (2.7 GHz) that do not load
* the ports. The weights pick the nonlinearity's input among v(rfin), its
* low-pass and its high-pass copy, and the output in the same way.
.subckt lna rfin rfout vdd vss trim[6] trim[5] trim[4] trim[3] trim[2] trim[1] trim[0]
rin rfin vss 50
einput input_copy vss rfin vss 1
rinput_low input_copy input_low 50
cinput_low input_low vss 1.18p
cinput_high input_copy input_high 1.18p
rinput_high input_high vss 50
binput input vss v = {input_plain}*v(rfin, vss) + {input_low}*v(input_low, vss) + {input_high}*v(input_high, vss)
bcubic drive vss v = {cubic_a1}*v(input, vss) + {cubic_a3}*v(input, vss)*v(input, vss)*v(input, vss)
routput_low drive output_low 50
coutput_low output_low vss 1.18p
eoutput_copy output_copy vss drive vss 1
coutput_high output_copy output_high 1.18p
routput_high output_high vss 50
boutput output vss v = {output_plain}*v(drive, vss) + {output_low}*v(output_low, vss) + {output_high}*v(output_high, vss)
rout output rfout 50
rbase vdd vss 900
gleg6 vdd vss trim[6] vss {64*1e-5/0.9}
gleg5 vdd vss trim[5] vss {32*1e-5/0.9}
gleg4 vdd vss trim[4] vss {16*1e-5/0.9}
gleg3 vdd vss trim[3] vss {8*1e-5/0.9}
gleg2 vdd vss trim[2] vss {4*1e-5/0.9}
gleg1 vdd vss trim[1] vss {2*1e-5/0.9}
gleg0 vdd vss trim[0] vss {1*1e-5/0.9}
.ends
