*ng_script Settling time of transient waveforms
*
* A bench runs its transient analysis, names one or more vectors of that
* plot in the variable settle_waves and the figure in settle_name, and sets
* the vectors settle_from (the time of the step, in seconds), settle_band
* (the half-width of the band) and settle_scale (printed units a second,
* 1e9 for ns). Then it runs "source $ROOT/benches/lib/settle.spice" in its
* .control block.
*
* Each wave's settling time is the time from settle_from until it last
* leaves the band about its final value, interpolated between samples. The
* script prints the greatest of them under settle_name, and each one under
* its own name where the bench lists them in settle_names.
*
* The final value is the last point of the wave, and a wave that still
* moves by more than a tenth of the band over the last 10 % of the run is
* refused. A bench that knows the final values, from an operating point,
* lists a vector of one point for each wave in settle_finals instead. A
* wave that is still outside the band at the end of the run then reads as
* the whole time from settle_from to the end, so that it fails a row rather
* than voiding the run.
*
* Where the bench names a figure in settle_peak_name and sets the vector
* settle_peak_scale, the script also prints the greatest distance of any
* wave, over the run after settle_from, from its value at the last sample
* at or before settle_from.
*
* A wave that never leaves the band after settle_from is refused, because
* a settling time of 0 would pass any limit without a step having been
* seen. Every refusal prints an Error line and ends ngspice with exit code
* 1. The script unsets the five variables, so that each use sets its own.
*
* The *ng_script title keeps the bench's circuit current.

.control
set noaskquit

* Check the variables
if $?settle_waves
else
  echo Error: settle: no variable settle_waves in plot $curplot
  quit 1
end
if $?settle_name
else
  echo Error: settle: no variable settle_name in plot $curplot
  quit 1
end
if $?settle_names
  if $#settle_names ne $#settle_waves
    echo Error: settle: settle_names and settle_waves differ in length
    quit 1
  end
  set settle_names_left = ( $settle_names )
end
if $?settle_finals
  if $#settle_finals ne $#settle_waves
    echo Error: settle: settle_finals and settle_waves differ in length
    quit 1
  end
  set settle_finals_left = ( $settle_finals )
end

* Check the time scale and the settings
*
* A comparison with a missing vector is false, so each test names the good
* case and refuses in its else branch.
let settle_status = 0
if length(time) gt 1
  let settle_status = 1
end
if settle_status eq 0
  echo Error: settle: plot $curplot has no time scale of two points or more
  quit 1
end
let settle_length = length(time)
let settle_end = time[settle_length - 1]
if settle_band gt 0
else
  echo Error: settle: settle_band is missing or not above 0
  quit 1
end
if settle_scale gt 0
else
  echo Error: settle: settle_scale is missing or not above 0
  quit 1
end
if (settle_from ge time[0]) and (settle_from lt settle_end)
else
  echo Error: settle: settle_from is missing or outside the run of plot $curplot
  quit 1
end
if $?settle_peak_name
  if settle_peak_scale gt 0
  else
    echo Error: settle: settle_peak_scale is missing or not above 0
    quit 1
  end
end

* Measure each wave
let settle_index = vector(settle_length)
let settle_after = time ge settle_from
let settle_start = vecmax((time le settle_from) * (settle_index + 1)) - 1
let settle_tail = time ge (settle_end - 0.1 * (settle_end - time[0]))
let settle_worst = 0
let settle_peak = 0
let settle_next = 0
let settle_share = 0
foreach settle_each $settle_waves

  * Copy the wave, which must span the time scale
  *
  * A one-point start value stays in place when the vector is missing.
  let settle_wave = 0
  let settle_wave = $settle_each
  let settle_status = 0
  if length(settle_wave) eq settle_length
    let settle_status = 1
  end
  if settle_status eq 0
    echo Error: settle: plot $curplot has no vector $settle_each as long as its time scale
    quit 1
  end

  * Take the final value from the bench or from the end of the run
  if $?settle_finals
    set settle_final_name = $settle_finals_left[1]
    shift settle_finals_left
    let settle_final = vector(2)
    let settle_final = $settle_final_name
    let settle_status = 0
    if length(settle_final) eq 1
      let settle_status = 1
    end
    if settle_status eq 0
      echo Error: settle: no final value $settle_final_name of one point for $settle_each
      quit 1
    end
    let settle_target = settle_final
  else
    let settle_target = settle_wave[settle_length - 1]
    let settle_high = vecmax(settle_wave * settle_tail - (1 - settle_tail) * 1e30)
    let settle_low = vecmin(settle_wave * settle_tail + (1 - settle_tail) * 1e30)
    let settle_drift = settle_high - settle_low
    let settle_drift_limit = settle_band / 10
    if settle_drift gt settle_drift_limit
      echo Error: settle: $settle_each moves by $&settle_drift over the last 10 % of the run against a limit of $&settle_drift_limit
      quit 1
    end
  end

  * Find the last sample outside the band after the step
  let settle_deviation = abs(settle_wave - settle_target)
  let settle_outside = (settle_deviation gt settle_band) * settle_after
  let settle_last = vecmax(settle_outside * (settle_index + 1)) - 1
  if settle_last lt 0
    echo Error: settle: $settle_each never leaves the band after settle_from
    quit 1
  end

  * Interpolate the entry into the band
  if settle_last eq settle_length - 1
    echo settle: $settle_each is outside the band at the end of the run
    let settle_time = settle_end - settle_from
  else
    let settle_next = settle_last + 1
    let settle_share = (settle_deviation[settle_last] - settle_band) / (settle_deviation[settle_last] - settle_deviation[settle_next])
    let settle_time = time[settle_last] + settle_share * (time[settle_next] - time[settle_last]) - settle_from
  end

  * Keep the greatest excursion from the value at the step
  let settle_excursion = vecmax(abs(settle_wave - settle_wave[settle_start]) * settle_after)
  if settle_excursion gt settle_peak
    let settle_peak = settle_excursion
  end

  * Print the wave's own figure and keep the worst
  let settle_value = settle_time * settle_scale
  if $?settle_names
    echo $settle_names_left[1] = $&settle_value
    shift settle_names_left
  end
  if settle_time gt settle_worst
    let settle_worst = settle_time
  end
end

* Print the worst wave
let settle_value = settle_worst * settle_scale
echo $settle_name = $&settle_value
if $?settle_peak_name
  let settle_value = settle_peak * settle_peak_scale
  echo $settle_peak_name = $&settle_value
end

* Leave the plot as it was
unlet settle_status settle_length settle_end settle_index settle_after settle_start
unlet settle_tail settle_peak settle_excursion
unlet settle_worst settle_wave settle_target settle_deviation
unlet settle_outside settle_last settle_time settle_value
if $?settle_finals
  unlet settle_final
  unset settle_final_name
else
  unlet settle_high settle_low settle_drift settle_drift_limit
end
unlet settle_next settle_share
unset settle_waves settle_name settle_names settle_finals settle_each
unset settle_peak_name settle_names_left settle_finals_left

.endc
