* garbled capacitance value
.subckt lna_rf c1 vss
Cw0 c1 vss 2.5e-15
Cw1 c1 vss 1.5x
.ends lna_rf
