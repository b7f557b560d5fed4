* ---------------------------------------------------------------------------
* tone_chop.sp    Output shift of a tone in the chopped mode
* ---------------------------------------------------------------------------
* Runs inside .control after tone_calibrate.sp, with the logic left out of
* the circuit (logic_live = 0) so that the calibration's AC run does not use
* up the one Icarus run of the process. One transient then runs with the
* logic: the null is acquired without the tone, Vod is averaged over two
* whole chop periods before the tone starts at tone_delay, the null settles
* again for two periods with the tone on, and Vod is averaged over two more.
* The tone's peak-to-peak amplitude over each window is its Fourier
* component (tone_fourier.sp). Both windows must pass the settling check of
* null_window.sp, and the first also gives the peak-to-peak chop ripple on
* Vod. The run is stepped at the clock's
* resolution until the tone starts, and from there by the tone breakpoints
* of tone_points.sp.

setplot const
let tone_faults = 1
if $?tone_failed
  echo "tone run skipped"
else
  alterparam tone_amp   = $tone_amplitude
  alterparam logic_live = 1
  reset
  let run_stop = tone_delay + 4 * 8 * 2^div / clk_freq
  .include $ROOT/benches/measure/chop_run.sp
  .include $ROOT/benches/measure/op_start.sp

  * tone amplitude before and with the tone, by its Fourier component, so
  * that the supply noise of the switching null loop does not count
  let chop_period  = 8 * 2^div / clk_freq
  let on_from      = tone_delay + 2 * chop_period
  let fourier_freq = tone_freq
  set fourier_probe = "$tone_probe"
  let fourier_from = tone_delay - 2 * chop_period
  let fourier_to   = tone_delay
  .include $ROOT/benches/measure/tone_fourier.sp
  let off_swing    = fourier_pp
  let fourier_from = on_from
  let fourier_to   = run_stop
  .include $ROOT/benches/measure/tone_fourier.sp
  let on_swing     = fourier_pp

  * Vod before and with the tone
  let window_periods   = 2
  let settle_tolerance = 20u
  let window_stop      = tone_delay
  .include $ROOT/benches/measure/null_window.sp
  let off_ok   = window_ok
  let off_mean = window_vod

  * chop ripple on Vod over the same whole periods, before the tone
  let ripple_high = 1e30
  let ripple_low  = -1e30
  meas tran ripple_high max null_vod from=$&window_start to=$&window_stop
  meas tran ripple_low  min null_vod from=$&window_start to=$&window_stop
  if (off_ok eq 1) & (ripple_high lt 1e29) & (ripple_low gt -1e29)
    let ripple_mvpp = 1e3 * (ripple_high - ripple_low)
    echo "ripple_mvpp = $&ripple_mvpp"
  end
  let window_stop      = run_stop
  .include $ROOT/benches/measure/null_window.sp
  let on_ok    = window_ok
  let on_mean  = window_vod

  * The tone must reach its target within 10 % and be absent before.
  let tone_pp   = $tone_target
  let tone_faults = 0
  if (off_swing ge 1e29) | (on_swing ge 1e29)
    echo "tone run failed: a tone measure gave no value"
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
  if (off_ok eq 0) | (on_ok eq 0)
    echo "null: Vod still drifts over a window, no figure"
    let tone_faults = tone_faults + 1
  end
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
