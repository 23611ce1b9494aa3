lna noise figure, 50 ohm source referred to 290 K
* @DUT@
vsup vdd 0 dc {vdd}
vsource source 0 dc 0 ac 1
rsource source rfin 50 noisy=0
rload rfout 0 50 noisy=0

* The source and load resistors are noiseless, so inoise is the block's own
* noise referred to the source. F = 1 + inoise^2/(4 k T0 Rs) then holds the
* source at 290 K whatever the corner temperature.
.control
* @TRIM@

* noise leaves the integrated plot current, and the spectra are in the one before
noise v(rfout) vsource lin 19 1.8e9 3.6e9
setplot previous
let points = length(inoise_spectrum)
if points ne 19
  echo "Error: noise sweep has $&points points, not 19"
end
let nf_band = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_max_db = vecmax(nf_band)
print nf_max_db

* band figure for the datasheet and lawvce model
set wr_singlescale
set wr_vecnames
wrdata nf_band.dat nf_band
.endc
