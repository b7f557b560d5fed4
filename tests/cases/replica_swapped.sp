core replicas on mirror diodes at known currents, B side higher
* ---------------------------------------------------------------------------
* replica_swapped.sp    Replicas read each diode's current, B above A
* ---------------------------------------------------------------------------
* expect: core_stage1_a_ua 36 0.36
* expect: core_stage1_b_ua 44 0.44
* expect: core_stage2_a_ua 54 0.54
* expect: core_stage2_b_ua 66 0.66
* expect: pulldown_a_ua 63 0.63
* expect: pulldown_b_ua 63 0.63
* expect: vos_mv 0 0.001

.param i1a=36u i1b=44u i2a=54u i2b=66u ipd=63u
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
