* ---------------------------------------------------------------------------
* tone_shift.sp    Averaged output shift with the tone on
* ---------------------------------------------------------------------------

* One transient from the checked operating point: a quiet stretch with the
* tone source at rest, then the tone, the averager settling and the window.
* The quiet stretch is the reference without the tone, and the averaged
* output is read against its value at the operating point, because meas
* hands back seven digits, which is 0.1 uV on a 0.5 V output.

* run length
setplot const
let tone_period  = 1 / tone_freq
let tone_step    = tone_period / tone_steps
let tone_start   = tone_quiet_periods * tone_period
let tone_from    = tone_start + tone_settle_periods * tone_period
let tone_stop    = tone_from + tone_window_periods * tone_period
let tone_periods = tone_quiet_periods + tone_settle_periods + tone_window_periods
echo "tone_periods = $&tone_periods"
echo "tone_steps_per_period = $&tone_steps"

* presets
* Every figure is preset in the const plot. A failed run or measure leaves
* its preset in view, which the checks reject.
let tone_end = 0
let off_mean = 1e30
let on_mean  = 1e30
let off_high = 1e30
let on_high  = 1e30
let off_low  = -1e30
let on_low   = -1e30

if $?tone_failed
  echo "tone run skipped"
else
  alterparam tone_amp = $tone_amplitude
  reset
  setplot const
  tran $&tone_step $&tone_stop 0 $&tone_step
  let tone_end    = time[length(time) - 1]
  let tone_points = length(time)
  echo "tone_points = $&tone_points"

  let tone_ref   = v(avg_out)[0]
  let avg_change = v(avg_out) - tone_ref
  meas tran off_mean avg avg_change  from=0 to=$&tone_start
  meas tran off_high max $tone_probe from=0 to=$&tone_start
  meas tran off_low  min $tone_probe from=0 to=$&tone_start
  meas tran on_mean  avg avg_change  from=$&tone_from to=$&tone_stop
  meas tran on_high  max $tone_probe from=$&tone_from to=$&tone_stop
  meas tran on_low   min $tone_probe from=$&tone_from to=$&tone_stop
end

* checks
* The tone must reach its target within 10 % after it starts, and stay
* below a tenth of the target before.
let tone_faults = 1
if $?tone_failed = 0
  let off_swing = off_high - off_low
  let on_swing  = on_high - on_low
  * A run stops early when it ends more than half a step short. The stop
  * time reaches tran rounded to six digits, so a tighter bound fails on
  * a run that did reach it.
  let tone_last = tone_stop - tone_step / 2
  let tone_pp   = $tone_target
  let tone_faults = 0

  if tone_end < tone_last
    echo "tone run failed: the transient stopped early"
    let tone_faults = tone_faults + 1
  end
  if (off_mean >= 1e30) | (off_high >= 1e30) | (off_low <= -1e30)
    echo "tone run failed: a measure before the tone gave no value"
    let tone_faults = tone_faults + 1
  end
  if (on_mean >= 1e30) | (on_high >= 1e30) | (on_low <= -1e30)
    echo "tone run failed: a measure with the tone gave no value"
    let tone_faults = tone_faults + 1
  end
  if (on_swing < 0.9 * tone_pp) | (on_swing > 1.1 * tone_pp)
    echo "tone run failed: tone amplitude off its target"
    let tone_faults = tone_faults + 1
  end
  if off_swing > 0.1 * tone_pp
    echo "tone run failed: tone present before it starts"
    let tone_faults = tone_faults + 1
  end

  * figures
  if on_swing < 1e29
    let tone_reached = on_swing * $tone_scale
    echo "$tone_label = $&tone_reached"
  end
  if tone_faults = 0
    let tone_quiet_mv = 1e3 * off_mean
    let shift_mv = 1e3 * abs(on_mean - off_mean)
    echo "tone_quiet_mv = $&tone_quiet_mv"
    echo "shift_mv = $&shift_mv"
  end
end
