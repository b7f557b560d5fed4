ramsense output offset
* ---------------------------------------------------------------------------
* offset.sp    Differential output offset, continuous and chopped
* ---------------------------------------------------------------------------

.include $ROOT/benches/fixture.sp

* mode, continuous unless the row sets chop
.param   chop = 0
.csparam chop = {chop}

* The continuous offset is read after a power-up ramp. The chopped one
* starts from the operating point with the logic in reset, so the null is
* acquired from zero, as after any start.
.if (chop > 0.5)
VSUP supply 0 {vdd}
IBS  0 ibias  10u
.include $ROOT/benches/measure/nodeset.sp
.else
VSUP supply 0 pwl(0 0 10u {vdd})
IBS  0 ibias  pwl(0 0 10u 10u)
.endif

.include $ROOT/benches/measure/core_replica.sp
.include $ROOT/benches/measure/side_replica.sp

.save v(outp) v(outn) v(iinp) v(iinn) v(supply) v(vdd) i(vrs1a) i(vrs1b) i(vrs2a) i(vrs2b) i(vrpa) i(vrpb) i(vrside)

.control
if chop eq 0

  tran 5n 20u 0 20n
  let window_start = 19.8u
  let window_stop  = 20u

else

  * Seven chop periods from the first EN edge acquire the null within the
  * settling tolerance, and two more are the window. With six, one mismatch
  * sample drifted 21.8 uV over the window against the 20 uV allowed.
  let run_stop = 2.55u
  .include $ROOT/benches/measure/chop_run.sp
  .include $ROOT/benches/measure/op_start.sp
  let window_stop      = run_stop
  let window_periods   = 2
  let settle_tolerance = 20u
  .include $ROOT/benches/measure/null_window.sp

end

* probes
.include $ROOT/benches/measure/core_read.sp
let output_p        = v(outp)
let output_n        = v(outn)
let supply_voltage  = v(supply)
.include $ROOT/benches/measure/core.sp

* the chopped figure needs a settled null and CMFB1 within its range
if chop ne 0
  let side_current = -1
  meas tran side_current avg i(vrside) from=$&window_start to=$&window_stop
  let side_ua = 2e6 * side_current
  echo "side_ua = $&side_ua"
  if window_ok eq 0
    echo "null: Vod still drifts over the window, no figure"
  end
  if (side_ua lt 5) | (side_ua gt 15)
    echo "null: the CMFB1 side current is outside 5 to 15 uA, no figure"
  end
  let core_ok = core_ok & window_ok & (side_ua ge 5) & (side_ua le 15)
end

.include $ROOT/benches/measure/core_offset.sp
.include $ROOT/benches/measure/rf_term.sp
.endc
.end
