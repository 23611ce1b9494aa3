lna sizing attempt, trim, operating point and s-parameters
* written per attempt and corner by lawvce size from this template; @NAME@ fields are filled in
.lib cornerMOSlv.lib @MOS@
.lib cornerHBT.lib @HBT@
.lib cornerRES.lib @RES@
.lib cornerCAP.lib @CAP@
.include @NETLIST@
.temp @TEMP@
.param vdd=@VDD@
* the operating point of some mismatch samples at slow_hot does not converge
* without a shunt from every node to ground
.options rshunt=1e12

xdut rfin rfout vdd 0 @TRIM_PORTS@ lna
vsup vdd 0 dc {vdd}
@TRIM_SOURCES@
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
@TRIM_CONTROL@
op
let idd_ma = -i(vsup)*1e3
let vce1 = v(xdut.c1)
let q2_ma = (@Q2_CURRENT@)*1e3
print idd_ma vce1 q2_ma

sp lin 19 @LOW@ @HIGH@
let points = length(frequency)
if points ne 19
  echo "Error: band sweep has $&points points, not 19"
end
let s21_min_db = vecmin(db(s_2_1))
let s11_max_db = vecmax(db(s_1_1))
let s22_max_db = vecmax(db(s_2_2))
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let s11_conj = real(s_1_1) - j(imag(s_1_1))
let mu = (1 - mag(s_1_1)^2)/(mag(s_2_2 - s11_conj*delta) + mag(s_1_2*s_2_1))
let mu_min = vecmin(mu)
print s21_min_db s11_max_db s22_max_db mu_min

* supply current at the idd row's supply, then also at the hot end, code held
alter vsup dc=@ROW_VDD@
op
let idd_row_ma = -i(vsup)*1e3
print idd_row_ma
option temp=@HOT@
op
let idd_hot_ma = -i(vsup)*1e3
print idd_hot_ma
.endc
.end
