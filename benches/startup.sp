ramsense start-up
* ---------------------------------------------------------------------------
* startup.sp    Settling after a supply ramp with zero input
* ---------------------------------------------------------------------------

.include $ROOT/benches/fixture.sp

* power-up ramp and bench current, zero input
VSUP supply 0 pwl(0 0 10u {vdd})
IBS  0 ibias  pwl(0 0 10u 10u)

.include $ROOT/benches/measure/core_replica.sp

* mode, continuous unless the row sets chop
.param   chop = 0
.csparam chop = {chop}

.save v(outp) v(outn) v(supply) i(vrs1a) i(vrs1b) i(vrs2a) i(vrs2b) i(vrpa) i(vrpb)

.control
.include $ROOT/benches/measure/continuous.sp

* The 10 ns step limit bounds the error of the settling instant.
tran 5n 25u 0 10n

* probes
.include $ROOT/benches/measure/core_read.sp
let output_p       = v(outp)
let output_n       = v(outn)
let supply_voltage = v(supply)

* settling against absolute targets
let window_start   = 24u
let window_stop    = 25u
.include $ROOT/benches/measure/core.sp
.include $ROOT/benches/measure/settle.sp
.endc
.end
