ramsense null loop step response
* ---------------------------------------------------------------------------
* nullstep.sp    Step of input error against the acquired null
* ---------------------------------------------------------------------------

.include $ROOT/benches/fixture.sp

* mode, chopped unless the row sets chop
.param   chop = 1
.csparam chop = {chop}

* supply, bench current, zero input
VSUP supply 0 {vdd}
IBS  0 ibias  10u
IINP 0 iinp   0
IINN 0 iinn   0
.include $ROOT/benches/measure/nodeset.sp

* input error steps
* A current into the stage-1 outputs stands for an offset of stage 1, at
* the input the current a side over Gm1 (0.36 mS at tt, 0.51 mS at
* ff_cold). The first step, 1.8 uA a side, is about 5 mV at tt. The second
* brings the total to 10.2 uA a side, 20 mV at ff_cold, which the null
* must cancel.
.param step_small = 1.8u
.param step_large = 10.2u
.csparam step_large = {step_large}
.param step_one   = 2.3u
.param step_two   = 5.3u
.csparam step_one = {step_one}
.csparam step_two = {step_two}
ISTEPP 0         xdut.midp pwl(0 0 {step_one} 0 {step_one + 10n} {step_small} {step_two} {step_small} {step_two + 10n} {step_large})
ISTEPN xdut.midn 0         pwl(0 0 {step_one} 0 {step_one + 10n} {step_small} {step_two} {step_small} {step_two + 10n} {step_large})

.include $ROOT/benches/measure/core_replica.sp

.save v(outp) v(outn) v(vdd) i(vrs1a) i(vrs1b) i(vrs2a) i(vrs2b) i(vrpa) i(vrpb)

.control
if chop eq 0
  echo "nullstep: the null loop runs only in the chopped mode, no figure"
  quit
end

let run_stop = 8.3u
.include $ROOT/benches/measure/chop_run.sp
.include $ROOT/benches/measure/op_start.sp

* null acquired before the first step, six periods from the first EN edge
let window_periods   = 2
let settle_tolerance = 20u
let window_stop      = step_one
.include $ROOT/benches/measure/null_window.sp
let before_ok  = window_ok
let before_vod = window_vod

* step response, one mean a period, and the null after the second step
let step_periods = 12
let step_means   = vector(step_periods)
let k = 0
let found = 0
while k < step_periods
  let from = step_one + k * chop_period
  let to   = from + chop_period
  meas tran step_mean avg null_vod from=$&from to=$&to
  if length(step_mean) = 1
    let step_means[k] = step_mean - before_vod
    let found = found + 1
  end
  unlet step_mean
  let k = k + 1
end
.include $ROOT/benches/measure/null_step.sp

let window_stop = run_stop
.include $ROOT/benches/measure/null_window.sp
let large_ok  = window_ok
let large_vod = window_vod
.include $ROOT/benches/measure/null_range.sp
.endc
.end
