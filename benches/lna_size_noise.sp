lna sizing attempt, trim and noise figure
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

xdut nin nout vdd 0 @TRIM_PORTS@ lna
vsup vdd 0 dc {vdd}
@TRIM_SOURCES@
vsource source 0 dc 0 ac 1
rsource source nin 50 noisy=0
rload nout 0 50 noisy=0

.control
set num_threads=1
@TRIM_CONTROL@
* F = 1 + inoise^2/(4 k T0 Rs) holds the source at 290 K at any corner
noise v(nout) vsource lin 19 @LOW@ @HIGH@
setplot previous
let points = length(inoise_spectrum)
if points ne 19
  echo "Error: noise sweep has $&points points, not 19"
end
let nf_band = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_max_db = vecmax(nf_band)
print nf_max_db
.endc
.end
