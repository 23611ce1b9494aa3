lna s-parameters, 50 ohm ports
* @DUT@
vsup vdd 0 dc {vdd}
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

* KLU factors the extracted netlist with wire resistance about four times
* faster than ngspice's default Sparse solver.
.options klu

.control
* @TRIM@

sp lin 19 1.8e9 3.6e9
let band_points = length(frequency)
if band_points ne 19
  echo "Error: band sweep has $&band_points points, not 19"
end
let s21_band = db(s_2_1)
let s11_band = db(s_1_1)
let s22_band = db(s_2_2)
let s21_min_db = vecmin(s21_band)
let s11_max_db = vecmax(s11_band)
let s22_max_db = vecmax(s22_band)
let s21_2g7_db = s21_band[9]
print s21_min_db s11_max_db s22_max_db s21_2g7_db

* band figures for the datasheet and lawvce model
set wr_singlescale
set wr_vecnames
wrdata sp_band.dat s21_band s11_band s22_band

* edwards-sinsky mu from 0.1 to 20 ghz
* no dec sweep from 0.1 ghz lands on 20 ghz, so the sweep is linear in 10 mhz
* steps, which at 0.1 ghz is still finer than 20 points a decade
sp lin 1991 1e8 2e10
let stability_points = length(frequency)
if stability_points ne 1991
  echo "Error: stability sweep has $&stability_points points, not 1991"
end
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let s11_conj = real(s_1_1) - j(imag(s_1_1))
let mu = (1 - mag(s_1_1)^2)/(mag(s_2_2 - s11_conj*delta) + mag(s_1_2*s_2_1))
let mu_min = vecmin(mu)
print mu_min
.endc
