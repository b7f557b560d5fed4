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
* brings the input error to step_error, 20 mV at every corner, which the
* null must cancel: its current is the small step's scaled by step_error
* over the input error that the small step made. Each step falls at the
* start of slot 7 (EN rises at 171.875 ns), so the sample it meets holds
* none of it and the first period after it sees the null unchanged.
.param step_small = 1.8u
.param step_error = 20m
.param step_one   = 2140.625n
.param step_two   = 5140.625n
.param chop_len   = {8 * pow(2, div) / clk_freq}
.csparam step_small = {step_small}
.csparam step_error = {step_error}
.csparam step_one   = {step_one}
.csparam step_two   = {step_two}
ISTEPP 0         xdut.midp pwl(0 0 {step_one} 0 {step_one + 10n} {step_small} {step_two} {step_small} {step_two + 10n} {step_small})
ISTEPN xdut.midn 0         pwl(0 0 {step_one} 0 {step_one + 10n} {step_small} {step_two} {step_small} {step_two + 10n} {step_small})

* input error over one period before and one after each step
* Each capacitor integrates V(IINP) - V(IINN) over its period at 1 A/V
* into 1 nF, so a volt on it stands for 1 V·ns.
BERR0  0 err0 i = (time >= {step_one - chop_len} && time < {step_one}) ? v(iinp, iinn) : 0
BERR1  0 err1 i = (time >= {step_one} && time < {step_one + chop_len}) ? v(iinp, iinn) : 0
BERR2  0 err2 i = (time >= {step_two - chop_len} && time < {step_two}) ? v(iinp, iinn) : 0
BERR3  0 err3 i = (time >= {step_two} && time < {step_two + chop_len}) ? v(iinp, iinn) : 0
CERR0  err0 0 1n
CERR1  err1 0 1n
CERR2  err2 0 1n
CERR3  err3 0 1n
RERR0  err0 0 1t
RERR1  err1 0 1t
RERR2  err2 0 1t
RERR3  err3 0 1t

* large step, added to the small one with a 10 ns ramp
BSTEPP 0         xdut.midp i = min(max((time - {step_two}) / 10n, 0), 1) * {step_small} * ({step_error * chop_len} / max(abs(v(err1) - v(err0)) * 1n, {1e-4 * chop_len}) - 1)
BSTEPN xdut.midn 0         i = min(max((time - {step_two}) / 10n, 0), 1) * {step_small} * ({step_error * chop_len} / max(abs(v(err1) - v(err0)) * 1n, {1e-4 * chop_len}) - 1)

.include $ROOT/benches/measure/core_replica.sp

.save v(outp) v(outn) v(err0) v(err1) v(err2) v(err3) v(vdd) i(vrs1a) i(vrs1b) i(vrs2a) i(vrs2b) i(vrpa) i(vrpb)

.control
if chop eq 0
  echo "nullstep: the null loop runs only in the chopped mode, no figure"
  quit
end

let run_stop = 8140.625n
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

* input errors of the two steps, each a period mean less the one before
let error_last  = length(time) - 1
let error_small = (v(err1)[error_last] - v(err0)[error_last]) * 1n / chop_period
let error_large = (v(err3)[error_last] - v(err2)[error_last]) * 1n / chop_period
let step_large  = step_small * step_error / abs(error_small)

* null settled on the large step
let window_stop = run_stop
.include $ROOT/benches/measure/null_window.sp
let large_ok  = window_ok
let large_vod = window_vod
.include $ROOT/benches/measure/null_range.sp
.include $ROOT/benches/measure/leak_residual.sp
.endc
.end
