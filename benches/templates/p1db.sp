lna input 1 dB compression point, one tone from 50 ohm
.param freq_mhz=2700
.param band=0
.param low_dbm=-40
.param step_db=2
.param steps=20
.param first_settle=800n
.param settle=400n
.param window=10n
.param points=16
.param first_hold={first_settle + window}
.param hold={settle + window}
.csparam p1db_band={band}
.csparam p1db_low_dbm={low_dbm}
.csparam p1db_step_db={step_db}
.csparam p1db_steps={steps}
.csparam p1db_window={window}
.csparam p1db_points={points}
.csparam p1db_first_hold={first_hold}
.csparam p1db_hold={hold}
* @DUT@
vsup vdd 0 dc {vdd}
rload rfout 0 50

* A 50 ohm source of available power P has an open-circuit amplitude of
* 2 sqrt(2 50 P). The power holds low_dbm for first_hold and then rises by
* step_db every hold, up to the last of the steps.
bsource source 0 v = 2*sqrt(100*1e-3*pow(10, ({low_dbm} + {step_db}*(time < {first_hold} ? 0 : min(1 + floor((time - {first_hold})/{hold}), {steps} - 1)))/10)) * sin(2*pi*{freq_mhz}*1e6*time)
rsource source rfin 50

.control
* @TRIM@

* The specification's row is at 2.7 GHz. band=1 adds 1.8 and 3.6 GHz, which
* triples the run time.
if p1db_band eq 1
  set frequencies = ( 1800 2700 3600 )
else
  set frequencies = ( 2700 )
end

set complete = 1
set have_least = 0
foreach megahertz $frequencies
  alterparam freq_mhz=$megahertz
  reset
  * @HOLD@
  let tstep = 1/($megahertz*1e6*p1db_points)
  let tstop = p1db_first_hold + (p1db_steps - 1)*p1db_hold
  delete all
  stop when time > $&p1db_first_hold
  tran $&tstep $&tstop 0 $&tstep

  * window of whole periods
  let frequency = $megahertz*1e6
  let periods = p1db_window*frequency
  if abs(periods - floor(periods + 0.5)) gt 1e-6
    echo "Error: the window of $&p1db_window s is not a whole number of periods at $megahertz MHz"
  end
  let levels = p1db_low_dbm + p1db_step_db*vector(p1db_steps)
  let gains = 0*vector(p1db_steps)

  * one step at a time, up to the first whose gain is more than 1 dB under
  * that of the lowest power
  let index = 0
  let fallen = 0
  while fallen eq 0
    * the output against cos and sin by the trapezoid rule over exactly the
    * window, with the values at its ends interpolated, because the time
    * steps shrink where the block compresses hard
    let window_end = p1db_first_hold + index*p1db_hold
    let window_start = window_end - p1db_window
    let first = floor(mean(time le window_start)*length(time) + 0.5)
    let last = floor(mean(time lt window_end)*length(time) + 0.5)
    if last ge length(time)
      echo "Error: the run at $megahertz MHz stopped before the end of step $&index"
      break
    end
    let span_time = time[first - 1, last]
    let span_out = v(rfout)[first - 1, last]
    let count = length(span_time)
    let span_out[0] = span_out[0] + (span_out[1] - span_out[0])*(window_start - span_time[0])/(span_time[1] - span_time[0])
    let span_time[0] = window_start
    let span_out[count - 1] = span_out[count - 2] + (span_out[count - 1] - span_out[count - 2])*(window_end - span_time[count - 2])/(span_time[count - 1] - span_time[count - 2])
    let span_time[count - 1] = window_end
    let widths = span_time[1, count - 1] - span_time[0, count - 2]
    let product = span_out*cos(2*pi*frequency*span_time)
    let in_phase = mean(widths*(product[1, count - 1] + product[0, count - 2])/2)*(count - 1)/p1db_window
    let product = span_out*sin(2*pi*frequency*span_time)
    let quadrature = mean(widths*(product[1, count - 1] + product[0, count - 2])/2)*(count - 1)/p1db_window
    let amplitude = 2*sqrt(in_phase^2 + quadrature^2)
    if not (amplitude gt 0)
      echo "Error: no output at $megahertz MHz in step $&index"
      break
    end
    let gains[index] = 10*log10(amplitude^2/(2*50)/1e-3) - levels[index]
    if index gt 0 and gains[0] - gains[index] gt 1
      let fallen = 1
    else
      if index ge p1db_steps - 1
        echo "Error: the gain at $megahertz MHz has not fallen 1 dB at the highest power"
        break
      end
      let index = index + 1
      let step_end = p1db_first_hold + index*p1db_hold
      delete all
      stop when time > $&step_end
      resume
    end
  end

  * The gain as a ratio is taken as linear in the input power between the
  * two steps around the 1 dB point, which is exact for third-order
  * compression.
  if fallen eq 1
    let ratio_below = 10^((gains[index - 1] - gains[0])/20)
    let ratio_above = 10^((gains[index] - gains[0])/20)
    let power_below = 10^(levels[index - 1]/10)
    let power_above = 10^(levels[index]/10)
    let share = (ratio_below - 10^(-1/20))/(ratio_below - ratio_above)
    let ip1db_{$megahertz}mhz_dbm = 10*log10(power_below + share*(power_above - power_below))
    print ip1db_{$megahertz}mhz_dbm
    let gain_{$megahertz}mhz_db = gains[0]
    print gain_{$megahertz}mhz_db
    let ip1db_dbm = ip1db_{$megahertz}mhz_dbm
    if $megahertz eq 2700
      set gain_plot = $curplot
    end
    if $have_least eq 0
      set least_plot = $curplot
      set have_least = 1
    else
      let least_so_far = {$least_plot}.ip1db_dbm
      if ip1db_dbm lt least_so_far
        set least_plot = $curplot
      end
    end
  else
    set complete = 0
  end
end

* least over the frequencies, once each has its 1 dB point
if $complete eq 1
  let ip1db_dbm = {$least_plot}.ip1db_dbm
  let gain_small_db = {$gain_plot}.gain_2700mhz_db
  print ip1db_dbm gain_small_db
end
.endc
