ramsense output offset
* ---------------------------------------------------------------------------
* offset.sp    Differential output offset after power-up
* ---------------------------------------------------------------------------

.include $ROOT/benches/fixture.sp

* power-up ramp and bench current, zero input
VSUP supply 0 pwl(0 0 10u {vdd})
IBS  0 ibias  pwl(0 0 10u 10u)

.save v(outp) v(outn) v(supply)
.save @n.xdut.xamp.xs1.xm3a.nsg13_hv_nmos[ids] @n.xdut.xamp.xs1.xm3b.nsg13_hv_nmos[ids]
.save @n.xdut.xamp.xs2.xm3a.nsg13_hv_nmos[ids] @n.xdut.xamp.xs2.xm3b.nsg13_hv_nmos[ids]
.save @n.xdut.xamp.xs2.xm12a.nsg13_hv_nmos[ids] @n.xdut.xamp.xs2.xm12b.nsg13_hv_nmos[ids]

.control
tran 5n 20u 0 20n

* probes
let core_stage1_a   = @n.xdut.xamp.xs1.xm3a.nsg13_hv_nmos[ids]
let core_stage1_b   = @n.xdut.xamp.xs1.xm3b.nsg13_hv_nmos[ids]
let core_stage2_a   = @n.xdut.xamp.xs2.xm3a.nsg13_hv_nmos[ids]
let core_stage2_b   = @n.xdut.xamp.xs2.xm3b.nsg13_hv_nmos[ids]
let cmfb_pulldown_a = @n.xdut.xamp.xs2.xm12a.nsg13_hv_nmos[ids]
let cmfb_pulldown_b = @n.xdut.xamp.xs2.xm12b.nsg13_hv_nmos[ids]
let output_p        = v(outp)
let output_n        = v(outn)
let supply_voltage  = v(supply)

* end of the run
let window_start = 19.8u
let window_stop  = 20u
.include $ROOT/benches/measure/core.sp
.include $ROOT/benches/measure/core_offset.sp
.endc
.end
