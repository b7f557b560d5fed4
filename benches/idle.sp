ramsense idle supply current
* ---------------------------------------------------------------------------
* idle.sp    Supply current and core currents after power-up
* ---------------------------------------------------------------------------

.include $ROOT/benches/fixture.sp

* power-up ramp and bench current, zero input
VSUP supply 0 pwl(0 0 10u {vdd})
IBS  0 ibias  pwl(0 0 10u 10u)

.include $ROOT/benches/measure/core_replica.sp

* mode, continuous unless the row sets chop
.param   chop = 0
.csparam chop = {chop}

.save i(vsup) i(vrs1a) i(vrs1b) i(vrs2a) i(vrs2b) i(vrpa) i(vrpb)

.control
.include $ROOT/benches/measure/continuous.sp

tran 5n 20u 0 20n

* core branches and supply
* VSUP carries the supply alone, because the bench current enters IBIAS
* from its own source.
.include $ROOT/benches/measure/core_read.sp
let supply_current = -i(vsup)

* last microsecond
let window_start = 19u
let window_stop  = 20u
.include $ROOT/benches/measure/core.sp
.include $ROOT/benches/measure/core_supply.sp
.endc
.end
