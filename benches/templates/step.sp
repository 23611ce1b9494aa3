lna power-up and supply step
.param tramp=1u
.param tdown={tramp+6u}
.param tup={tramp+13u}
* @DUT@
vsup vdd 0 pwl(0 0 {tramp} {vdd} {tdown} {vdd} {tdown+10n} {0.95*vdd} {tup} {0.95*vdd} {tup+10n} {vdd} {tup+7u} {vdd})
rin rfin 0 50
rout rfout 0 50

* KLU factors the extracted netlist with wire resistance about four times
* faster than ngspice's default Sparse solver.
.options klu

* Both power-ups start with every node at 0 V (uic), so no operating point can
* place the reference in its on state before the ramp. The trim sources follow
* vdd, so a set trim input ramps with the supply.
.control
* @TRIM@

tran 2n 21u 0 2n uic
let idd = -i(vsup)
meas tran idd_fast find idd at=2u

meas tran final_down avg idd from=13.5u to=14u
meas tran spread_down pp idd from=13.5u to=14u
let band_down = abs(idd - final_down) - 0.01*final_down
meas tran out_down when band_down=0 fall=last from=7u to=14u
let settle_down_us = (out_down - 7u)*1e6

meas tran final_up avg idd from=20.5u to=21u
meas tran spread_up pp idd from=20.5u to=21u
let band_up = abs(idd - final_up) - 0.01*final_up
meas tran out_up when band_up=0 fall=last from=14u to=21u
let settle_up_us = (out_up - 14u)*1e6

* a window that ends still moving would draw the 1 % band around a wrong value
if spread_down gt 0.002*final_down
  echo "Error: supply current still moving at the end of the step-down window"
end
if spread_up gt 0.002*final_up
  echo "Error: supply current still moving at the end of the step-up window"
end
let settle_us = settle_down_us
if settle_up_us gt settle_down_us
  let settle_us = settle_up_us
end
* ngspice numbers plots on one count across analyses, so the name of this
* plot is kept rather than written into the deck
set fast_plot = $curplot

alterparam tramp=10m
reset
* @HOLD@
tran 1u 10.0015m 0 10u uic
let idd = -i(vsup)
meas tran idd_slow find idd at=10.001m
let idd_fast_ma = {$fast_plot}.idd_fast*1e3
let idd_slow_ma = idd_slow*1e3
let idd_on_ma = idd_fast_ma
if idd_slow_ma lt idd_fast_ma
  let idd_on_ma = idd_slow_ma
end
let settle_us = {$fast_plot}.settle_us
print idd_fast_ma idd_slow_ma idd_on_ma settle_us
.endc
