lna supply current and gain at low supply
* @DUT@
vsup vdd 0 dc {vdd}
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

* KLU factors the extracted netlist with wire resistance about four times
* faster than ngspice's default Sparse solver.
.options klu

.control
* @TRIM@

op
let idd_ma = -i(vsup)*1e3
print idd_ma

* reference gain at 0.9 v, whatever the vdd of the corner
alter vsup dc = 0.9
op
sp lin 1 2.7e9 2.7e9
let s21_nominal_db = db(s_2_1)
* ngspice numbers plots on one count across op and sp, so the name of this
* plot is kept rather than written into the deck
set nominal_plot = $curplot

alter vsup dc = 0.75
op
sp lin 1 2.7e9 2.7e9
let s21_075_db = db(s_2_1)
let gain_drop_db = {$nominal_plot}.s21_nominal_db - s21_075_db
print gain_drop_db
.endc
