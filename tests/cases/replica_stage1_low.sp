core replicas with a stage-1 branch below its floor
* ---------------------------------------------------------------------------
* replica_stage1_low.sp    Stage-1 diode at 19 uA fails the guard
* ---------------------------------------------------------------------------
* expect: core_stage1_a_ua 19 0.19
* expect: fail vos_mv

.param i1a=19u i1b=44u i2a=66u i2b=66u ipd=63u
.include $ROOT/tests/cases/toy_mirrors.inc
.include $ROOT/benches/measure/core_replica.sp

XDUT vdd outp outn toy_top

* supply ramp; the common-mode target is put on the outputs, because the
* common-mode check is not under test here
VSUP supply 0 pwl(0 0 1u 3.3)
RSUP supply vdd 1

.control
tran 10n 3u 0 10n
.include $ROOT/benches/measure/core_read.sp
let output_p       = v(outp)
let output_n       = v(outn)
let supply_voltage = v(outp) / 0.55
let window_start   = 2.8u
let window_stop    = 3u
.include $ROOT/benches/measure/core.sp
.include $ROOT/benches/measure/core_offset.sp
.endc
.end
