* ---------------------------------------------------------------------------
* tran_stimulus.sp    Full-scale plateaus, continuous and chopped
* ---------------------------------------------------------------------------

.param ifs=100u

* mode, continuous unless the row sets chop
.param   chop = 0
.csparam chop = {chop}

* Continuous: power-up at +100 uA, step to -100 uA at 20 us with 10 ns
* edges. Start-up ends within 5 us of the ramp at every corner, and a
* full-scale step settles within 1 us, so both plateaus sit well past their
* settling. Chopped: from the operating point at +100 uA, the null acquired,
* then the same step at 2.3 us and the null acquired again by 5.3 us. A
* .param line inside .if holds whichever way the test goes, so the step time
* is chosen by an expression.
.param step_time = {chop > 0.5 ? 2.3u : 20u}
.if (chop > 0.5)
VSUP supply 0 {vdd}
IBS  0 ibias  10u
.include $ROOT/benches/measure/nodeset.sp
.else
VSUP supply 0 pwl(0 0 10u {vdd})
IBS  0 ibias  pwl(0 0 10u 10u)
.endif
IINP 0 iinp pwl(0 {ifs/2}  {step_time} {ifs/2}  {step_time + 10n} {-ifs/2})
IINN 0 iinn pwl(0 {-ifs/2} {step_time} {-ifs/2} {step_time + 10n} {ifs/2})

.include $ROOT/benches/measure/core_replica.sp

.save v(outp) v(outn) v(iinp) v(iinn) v(vdd) i(vrs1a) i(vrs1b) i(vrs2a) i(vrs2b) i(vrpa) i(vrpb)

.control
let ip1 = 50u
let ip2 = -50u

if chop eq 0

  * The plateaus are read by value, so a 20 ns step limit serves them, and
  * the source breakpoints resolve the edge.
  tran 20n 26u 0 20n
  let t1 = 19.9u
  let t2 = 25.9u
  .include $ROOT/benches/measure/plateau.sp

else

  * Each plateau is the mean of its last two chop periods, once the null
  * has settled there.
  let run_stop = 5.3u
  .include $ROOT/benches/measure/chop_run.sp
  .include $ROOT/benches/measure/op_start.sp
  let window_periods   = 2
  let settle_tolerance = 20u
  let window_stop      = 2.3u
  .include $ROOT/benches/measure/null_window.sp
  let first_ok         = window_ok
  let window_stop      = run_stop
  .include $ROOT/benches/measure/null_window.sp
  if (first_ok eq 1) & (window_ok eq 1)
    let t1 = 2.3u
    let t2 = run_stop
    let plateau_span = window_periods * chop_period
    set plateau_average
    .include $ROOT/benches/measure/plateau.sp
  else
    echo "null: Vod still drifts over a plateau, no figure"
  end

end
.endc
