* no wiring capacitance
.subckt lna_rf c1 vss
Rw0 c1 c1__a_1t0 0.001
.ends lna_rf
