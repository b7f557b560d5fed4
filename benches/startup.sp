ramsense start-up
* ---------------------------------------------------------------------------
* startup.sp    Settling after a supply ramp with zero input
* ---------------------------------------------------------------------------

.include $ROOT/benches/fixture.sp

* power-up ramp and bench current, zero input
VSUP supply 0 pwl(0 0 10u {vdd})
IBS  0 ibias  pwl(0 0 10u 10u)

.save v(outp) v(outn) v(supply)
.save @n.xdut.xamp.xs1.xm3a.nsg13_hv_nmos[ids] @n.xdut.xamp.xs1.xm3b.nsg13_hv_nmos[ids]
.save @n.xdut.xamp.xs2.xm3a.nsg13_hv_nmos[ids] @n.xdut.xamp.xs2.xm3b.nsg13_hv_nmos[ids]

.control
* The 10 ns step limit bounds the error of the settling instant.
tran 5n 40u 0 10n

* probes
let core_stage1_a  = @n.xdut.xamp.xs1.xm3a.nsg13_hv_nmos[ids]
let core_stage1_b  = @n.xdut.xamp.xs1.xm3b.nsg13_hv_nmos[ids]
let core_stage2_a  = @n.xdut.xamp.xs2.xm3a.nsg13_hv_nmos[ids]
let core_stage2_b  = @n.xdut.xamp.xs2.xm3b.nsg13_hv_nmos[ids]
let output_p       = v(outp)
let output_n       = v(outn)
let supply_voltage = v(supply)

* settling against absolute targets
let window_start   = 39u
let window_stop    = 40u
.include $ROOT/benches/measure/core.sp
.include $ROOT/benches/measure/settle.sp
.endc
.end
