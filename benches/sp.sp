lna s-parameters, 50 ohm ports
xdut rfin rfout vdd 0 lna
vsup vdd 0 dc {vdd}
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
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

* edwards-sinsky mu, in band first
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let s11_conj = real(s_1_1) - j(imag(s_1_1))
let mu = (1 - mag(s_1_1)^2)/(mag(s_2_2 - s11_conj*delta) + mag(s_1_2*s_2_1))
let mu_band = vecmin(mu)

sp dec 4 1e8 2e10
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let s11_conj = real(s_1_1) - j(imag(s_1_1))
let mu = (1 - mag(s_1_1)^2)/(mag(s_2_2 - s11_conj*delta) + mag(s_1_2*s_2_1))
let mu_wide = vecmin(mu)
let points = length(mu)
if points ne 10
  echo "Error: wide sweep has $&points points, not 10"
end
let mu_min = mu_wide
if sp1.mu_band lt mu_wide
  let mu_min = sp1.mu_band
end

print sp1.s21_min_db sp1.s11_max_db sp1.s22_max_db sp1.s21_2g7_db
print mu_min
.endc
