ramsense supply ripple rejection
* ---------------------------------------------------------------------------
* psrr.sp    Differential output over supply ripple at 1 MHz
* ---------------------------------------------------------------------------

.include $ROOT/benches/fixture.sp

* supply with the ripple, bench current and input
VSUP supply 0     dc {vdd} ac 1
IBS  0      ibias 10u
IINP 0      iinp  25u
IINN 0      iinn  -25u

* mode, continuous unless the row sets chop
.param   chop = 0
.csparam chop = {chop}

.include $ROOT/benches/measure/nodeset.sp
.include $ROOT/benches/measure/core_replica.sp

.save i(vrs1a) i(vrs1b) i(vrs2a) i(vrs2b) i(vrpa) i(vrpb)
.save v(outp) v(outn) v(vdd)

.control
.include $ROOT/benches/measure/continuous.sp
.include $ROOT/benches/measure/op_check.sp

set ripple_freq = 1e6

.include $ROOT/benches/measure/tone_ripple.sp
.endc
.end
