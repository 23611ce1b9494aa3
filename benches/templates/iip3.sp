lna input third-order intercept, two tones from 50 ohm
.param tone_dbm=-40
.param low_mhz=2650
.param high_mhz=2750
.param settle=500n
.param window=20n
.param samples=1000
.csparam iip3_low_mhz={low_mhz}
.csparam iip3_high_mhz={high_mhz}
.csparam iip3_settle={settle}
.csparam iip3_window={window}
.csparam iip3_samples={samples}
* @DUT@
vsup vdd 0 dc {vdd}
rload rfout 0 50

* A product 60 dB under the tones moves by 0.6 dB with the Newton errors
* that the default reltol leaves, so reltol is tightened. trtol is raised
* so that the truncation-error control, which reltol also tightens, keeps
* the time step fixed at tmax, because the window must be evenly sampled.
.option reltol=1e-4 trtol=70

* each tone from a 50 ohm source of available power P has an open-circuit
* amplitude of 2 sqrt(2 50 P)
vlow source middle dc 0 sin(0 {2*sqrt(100*1e-3*pow(10, tone_dbm/10))} {low_mhz*1e6})
vhigh middle 0 dc 0 sin(0 {2*sqrt(100*1e-3*pow(10, tone_dbm/10))} {high_mhz*1e6})
rsource source rfin 50

.control
* @TRIM@

set first_run = 1
foreach tone -40 -34
  alterparam tone_dbm=$tone
  reset
  * @HOLD@
  * ngspice passes a number to a command with six digits, so the same text
  * is used for the run and for the window
  let step_exact = iip3_window/iip3_samples
  let stop_exact = iip3_settle + iip3_window
  set tstep = "$&step_exact"
  set tstop = "$&stop_exact"
  tran $tstep $tstop 0 $tstep
  let tstep = $tstep
  let tstop = $tstop

  * window of whole periods of both tones, and so of the products
  let low = iip3_low_mhz*1e6
  let high = iip3_high_mhz*1e6
  let periods_low = iip3_window*low
  let periods_high = iip3_window*high
  if abs(periods_low - floor(periods_low + 0.5)) gt 1e-6 or abs(periods_high - floor(periods_high + 0.5)) gt 1e-6
    echo "Error: the window of $&iip3_window s is not a whole number of periods of both tones"
  end

  * the last samples before the end, which must be evenly spaced
  let before = time lt (tstop - tstep/2)
  let last = floor(mean(before)*length(before) + 0.5) - 1
  let window_time = time[last - iip3_samples + 1, last]
  let window_out = v(rfout)[last - iip3_samples + 1, last]
  let spacing = window_time[1, iip3_samples - 1] - window_time[0, iip3_samples - 2]
  if vecmax(abs(spacing - tstep)) gt 1e-3*tstep
    echo "Error: the samples of the window at $tone dBm are not evenly spaced"
  end

  * output power in dBm at the lower product, both tones and the upper product
  let bins = vector(4)
  let bins[0] = 2*low - high
  let bins[1] = low
  let bins[2] = high
  let bins[3] = 2*high - low
  let power = vector(4)
  let index = 0
  while index lt 4
    let in_phase = mean(window_out*cos(2*pi*bins[index]*window_time))
    let quadrature = mean(window_out*sin(2*pi*bins[index]*window_time))
    let power[index] = 10*log10(4*(in_phase^2 + quadrature^2)/(2*50)/1e-3)
    let index = index + 1
  end
  let input_dbm = $tone
  if $first_run eq 1
    set plot_low = $curplot
    set first_run = 0
  else
    set plot_high = $curplot
  end
end

let power_low = {$plot_low}.power
let power_high = {$plot_high}.power
let rise = {$plot_high}.input_dbm - {$plot_low}.input_dbm
let slope_im3_lower = (power_high[0] - power_low[0])/rise
let slope_tone_lower = (power_high[1] - power_low[1])/rise
let slope_tone_upper = (power_high[2] - power_low[2])/rise
let slope_im3_upper = (power_high[3] - power_low[3])/rise
print slope_tone_lower slope_tone_upper slope_im3_lower slope_im3_upper

* intercepts from the lower power, each product against its neighbouring tone
let iip3_lower_dbm = {$plot_low}.input_dbm + (power_low[1] - power_low[0])/2
let iip3_upper_dbm = {$plot_low}.input_dbm + (power_low[2] - power_low[3])/2
let iip3_dbm = iip3_lower_dbm
if iip3_upper_dbm lt iip3_lower_dbm
  let iip3_dbm = iip3_upper_dbm
end
print iip3_lower_dbm iip3_upper_dbm iip3_dbm

* An intercept read off a product that does not rise at 3 dB/dB, or off a
* tone that does not rise at 1 dB/dB, is no third-order intercept. The
* conditions are written so that a slope that is not a number fails too.
if not (abs(slope_tone_lower - 1) le 0.1 and abs(slope_tone_upper - 1) le 0.1)
  echo "Error: the tones rise at $&slope_tone_lower and $&slope_tone_upper dB/dB, not 1 +- 0.1"
end
if not (abs(slope_im3_lower - 3) le 0.3 and abs(slope_im3_upper - 3) le 0.3)
  echo "Error: the third-order products rise at $&slope_im3_lower and $&slope_im3_upper dB/dB, not 3 +- 0.3"
end
.endc
