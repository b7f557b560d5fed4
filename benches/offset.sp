ramsense output offset
* ---------------------------------------------------------------------------
* offset.sp    Differential output offset after power-up
* ---------------------------------------------------------------------------

.include $ROOT/benches/fixture.sp

* power-up ramp and bench current, zero input
VSUP supply 0 pwl(0 0 10u {vdd})
IBS  0 ibias  pwl(0 0 10u 10u)

.include $ROOT/benches/measure/core_replica.sp

* mode, continuous unless the row sets chop
.param   chop = 0
.csparam chop = {chop}

.save v(outp) v(outn) v(iinp) v(iinn) v(supply) i(vrs1a) i(vrs1b) i(vrs2a) i(vrs2b) i(vrpa) i(vrpb)

.control
.include $ROOT/benches/measure/continuous.sp

tran 5n 20u 0 20n

* probes
.include $ROOT/benches/measure/core_read.sp
let output_p        = v(outp)
let output_n        = v(outn)
let supply_voltage  = v(supply)

* end of the run
let window_start = 19.8u
let window_stop  = 20u
.include $ROOT/benches/measure/core.sp
.include $ROOT/benches/measure/core_offset.sp

.include $ROOT/benches/measure/rf_term.sp
.endc
.end
