lna sizing attempt, trim at test and the currents it sets
* written by lawvce size from this template for the trim range, the mismatch samples and the
* check of the trimmed current; @NAME@ fields are filled in
.lib cornerMOSlv.lib @MOS@
.lib cornerHBT.lib @HBT@
.lib cornerRES.lib @RES@
.lib cornerCAP.lib @CAP@
.include @NETLIST@
@SEED@
.temp @TEMP@
.param vdd=@VDD@
* the operating point of some mismatch samples at slow_hot does not converge
* without a shunt from every node to ground
.options rshunt=1e12

xdut rfin rfout vdd 0 @TRIM_PORTS@ lna
vsup vdd 0 dc {vdd}
@TRIM_SOURCES@
vin rfin 0 dc 0
vout rfout 0 dc 0

.control
set num_threads=1
@REPLICA@
@TRIM_CONTROL@
@REPLICA@
op
let idd_ma = -i(vsup)*1e3
let vce1 = v(xdut.c1)
print idd_ma vce1

* currents of the mirror at the code held
option temp=@TRIM_TEMP@
alter vsup dc=@TRIM_VDD@
op
let reference_ua = @REFERENCE_CURRENT@*1e6
let base_ua = @BASE_CURRENT@*1e6
let replica_ua = @REPLICA_CURRENT@*1e6
let q1_ua = (@Q1_CURRENT@)*1e6
let q2_ua = (@Q2_CURRENT@)*1e6
print reference_ua base_ua replica_ua q1_ua q2_ua
@LEG_CURRENTS@

option temp=@HOT@
alter vsup dc=@ROW_VDD@
op
let idd_hot_ma = -i(vsup)*1e3
print idd_hot_ma

* one code up, or down from the top of the range, gives the step
option temp=@TRIM_TEMP@
alter vsup dc=@TRIM_VDD@
let other = $trim_code + 1
if other gt @TOP@
  let other = $trim_code - 1
end
set trim_other = "$&other"
foreach trim_bit @BITS@
  let trim_set = floor($trim_other / 2^$trim_bit) - 2*floor($trim_other / 2^($trim_bit + 1))
  alter etrim$trim_bit gain=$&trim_set
end
op
echo "other_code = $trim_other"
let other_ma = -i(vsup)*1e3
print other_ma
.endc
.end
