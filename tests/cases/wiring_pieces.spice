* lna_rf, extracted by Magic
.subckt lna_rf rfin rfout vdd vss pb1 gb
X1 c1__a_1t8 b2__w_2t0 cap_cmim l=57.74u w=57.74u
Rw1 c1 c1__a_1t8 0.001
Cw0 c1__a_1t8 vss__label2xt0 2.5e-15
Cw1 c1__a_1t3 vss 1.5f
Cw2 c1__a_1t8 c1__a_1t3 9e-15
Cw3 c1__a_1t3 b2__w_2t0 400a
Cw4 c1__a_1t8 vdd__label3xt1 0.7f
Cw5 b2__w_2t0 0 3e-15
.ends lna_rf
