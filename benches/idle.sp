ramsense idle supply current
* ---------------------------------------------------------------------------
* idle.sp    Supply current and core currents after power-up
* ---------------------------------------------------------------------------

.include $ROOT/benches/fixture.sp

* power-up ramp and bench current, zero input
VSUP supply 0 pwl(0 0 10u {vdd})
IBS  0 ibias  pwl(0 0 10u 10u)

.save i(vsup)
.save @n.xdut.xamp.xs1.xm3a.nsg13_hv_nmos[ids] @n.xdut.xamp.xs1.xm3b.nsg13_hv_nmos[ids]
.save @n.xdut.xamp.xs2.xm3a.nsg13_hv_nmos[ids] @n.xdut.xamp.xs2.xm3b.nsg13_hv_nmos[ids]

.control
tran 5n 20u 0 20n

* core branches and supply
* VSUP carries the supply alone, because the bench current enters IBIAS
* from its own source.
let core_stage1_a  = @n.xdut.xamp.xs1.xm3a.nsg13_hv_nmos[ids]
let core_stage1_b  = @n.xdut.xamp.xs1.xm3b.nsg13_hv_nmos[ids]
let core_stage2_a  = @n.xdut.xamp.xs2.xm3a.nsg13_hv_nmos[ids]
let core_stage2_b  = @n.xdut.xamp.xs2.xm3b.nsg13_hv_nmos[ids]
let supply_current = -i(vsup)

* last microsecond
let window_start = 19u
let window_stop  = 20u
.include $ROOT/benches/measure/core.sp
.include $ROOT/benches/measure/core_supply.sp
.endc
.end
