lna sizing attempt, s-parameters, noise and operating point
* written per attempt and corner by lawvce size from this template; @NAME@ fields are filled in
.lib cornerMOSlv.lib @MOS@
.lib cornerHBT.lib @HBT@
.lib cornerRES.lib @RES@
.lib cornerCAP.lib @CAP@
.include @NETLIST@
.temp @TEMP@
.param vdd=@VDD@

* two copies of the block: xsp between the ports, xnoise between a noiseless
* source and load, so that one process holds all three analyses
xsp rfin rfout vdd 0 lna
vsup vdd 0 dc {vdd}
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

xnoise nin nout vddn 0 lna
vsupn vddn 0 dc {vdd}
vsource source 0 dc 0 ac 1
rsource source nin 50 noisy=0
rload nout 0 50 noisy=0

.control
set num_threads=1

op
let idd_ma = -i(vsup)*1e3
let vce1 = v(xsp.@HEADROOM_NET@)
print idd_ma vce1

sp lin 19 @LOW@ @HIGH@
let points = length(frequency)
if points ne 19
  echo "Error: band sweep has $&points points, not 19"
end
let s21_band = db(s_2_1)
let s21_high_db = s21_band[18]
let s21_min_db = vecmin(s21_band)
let s11_max_db = vecmax(db(s_1_1))
let s22_max_db = vecmax(db(s_2_2))
print s21_high_db s21_min_db s11_max_db s22_max_db

* F = 1 + inoise^2/(4 k T0 Rs) holds the source at 290 K at any corner
noise v(nout) vsource lin 19 @LOW@ @HIGH@
setplot noise1
let points = length(inoise_spectrum)
if points ne 19
  echo "Error: noise sweep has $&points points, not 19"
end
let nf_band = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_max_db = vecmax(nf_band)
print nf_max_db
.endc
.end
