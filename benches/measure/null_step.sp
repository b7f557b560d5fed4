* ---------------------------------------------------------------------------
* null_step.sp    Overshoot of the null loop's step response
* ---------------------------------------------------------------------------
* Runs inside .control. It expects step_means (one mean of Vod a chop period
* from the step on, less the mean before it), step_periods and found. The
* final value is the mean of the last two periods, and the overshoot is the
* largest excursion past it, against the first period's distance from it.

let step_first = step_means[0]
let step_final = (step_means[step_periods - 1] + step_means[step_periods - 2]) / 2
let step_size  = step_first - step_final
let step_first_mv = 1e3 * step_first
echo "step_first_mv = $&step_first_mv"

if (found = step_periods) & (abs(step_size) gt 0)
  let step_sign     = step_size / abs(step_size)
  let excursion     = (step_final - step_means) * step_sign
  let overshoot_pct = 100 * vecmax(excursion) / abs(step_size)
  if overshoot_pct lt 0
    let overshoot_pct = 0
  end

  * gain a sample from the second and third periods
  let null_gain = 1 - (step_means[2] - step_final) / (step_means[1] - step_final)
  echo "null_gain = $&null_gain"
  echo "overshoot_pct = $&overshoot_pct"
else
  echo "nullstep: a period mean is missing or the step moved nothing, no figure"
end
