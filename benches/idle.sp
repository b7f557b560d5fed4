ramsense idle supply current
* ---------------------------------------------------------------------------
* idle.sp    Supply current and core currents, continuous and chopped
* ---------------------------------------------------------------------------

.include $ROOT/benches/fixture.sp

* mode, continuous unless the row sets chop
.param   chop = 0
.csparam chop = {chop}

* The logic's own VDDD power is not simulated in d_cosim. The flow's power
* report gives 47.3 uW at the fast corner and 40 MHz (the figure of the
* logic datasheet), which is added at the chopped figure as its current
* from VDDD, the larger of the two corners and the faster clock.
.param   logic_power = 47.3u
.csparam logic_power = {logic_power}
.csparam vddd        = {vddd}

* Continuous: power-up ramp, zero input, last microsecond. Chopped: from
* the operating point with the logic in reset, four whole chop periods
* once the loop runs.
.if (chop > 0.5)
VSUP supply 0 {vdd}
IBS  0 ibias  10u
.include $ROOT/benches/measure/nodeset.sp
.else
VSUP supply 0 pwl(0 0 10u {vdd})
IBS  0 ibias  pwl(0 0 10u 10u)
.endif

.include $ROOT/benches/measure/core_replica.sp

.save i(vsup) i(vdddsup) v(outp) v(outn) v(vdd) i(vrs1a) i(vrs1b) i(vrs2a) i(vrs2b) i(vrpa) i(vrpb)

.control
if chop eq 0

  tran 5n 20u 0 20n
  let window_start = 19u
  let window_stop  = 20u

  * VSUP carries the supply alone, because the bench current enters IBIAS
  * from its own source.
  let supply_current = -i(vsup)

else

  let run_stop = 1.8u
  .include $ROOT/benches/measure/chop_run.sp
  .include $ROOT/benches/measure/op_start.sp
  let chop_period  = 8 * 2^div / clk_freq
  let window_stop  = run_stop
  let window_start = run_stop - 4 * chop_period

  * both supplies, with the logic's own current from the flow
  let logic_current  = logic_power / vddd
  let logic_ua       = 1e6 * logic_current
  echo "logic_ua = $&logic_ua"
  let supply_current = -i(vsup) - i(vdddsup) + logic_current

end

.include $ROOT/benches/measure/core_read.sp
.include $ROOT/benches/measure/core.sp
.include $ROOT/benches/measure/core_supply.sp
.endc
.end
