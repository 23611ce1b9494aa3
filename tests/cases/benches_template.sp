made-up bench for the generator tests
* @DUT@
vsup vdd 0 dc {vdd}
rin rfin 0 50
rout rfout 0 50

.control
* @TRIM@

op
let idd_ma = -i(vsup)*1e3
print idd_ma
reset
* @HOLD@
op
.endc
