* a capacitor line without its value
.subckt lna_rf c1 vss
Cw0 c1 vss
.ends lna_rf
