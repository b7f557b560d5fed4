core replicas where the stage-2 diode nets are missing
* ---------------------------------------------------------------------------
* replica_missing_net.sp    A renamed diode net reads as a dead core
* ---------------------------------------------------------------------------
* expect: core_stage1_a_ua 44 0.44
* expect: fail vos_mv

.param i1a=44u i1b=36u i2a=66u i2b=54u ipd=63u
.include $ROOT/tests/cases/toy_mirrors.inc
.include $ROOT/benches/measure/core_replica.sp

* stage 2 placed under another name, so xdut.xamp.xs2.ta and .tb do not exist
.subckt toy_amp_renamed VDD OUTP OUTN
XS1  VDD toy_stage1
XR2  VDD toy_stage2
XNC  CMC2 CMC2 0 0 sg13_hv_nmos w=85u l=2u ng=17
ICMC VDD CMC2 {ipd}
VTP  OUTP CMC2 0
VTN  OUTN CMC2 0
.ends toy_amp_renamed
.subckt toy_top_renamed VDD OUTP OUTN
XAMP VDD OUTP OUTN toy_amp_renamed
.ends toy_top_renamed

XDUT vdd outp outn toy_top_renamed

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
