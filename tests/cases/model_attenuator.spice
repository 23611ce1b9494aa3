* 6 dB tee attenuator in which the shunt arm alone is noisy, with a shunt capacitance at its centre
.subckt lna rfin rfout vdd vss
r1 rfin centre 16.61 noisy=0
r2 centre vss 66.93
r3 centre rfout 16.61 noisy=0
c1 centre vss 0.5p
.ends
