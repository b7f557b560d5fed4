ramsense dc transimpedance
* ---------------------------------------------------------------------------
* dc.sp    Transimpedance over the full input range
* ---------------------------------------------------------------------------

.include $ROOT/benches/fixture.sp

VSUP supply 0 {vdd}
IBS  0 ibias  10u

* The mirror drives a floating differential source, so Idiff is twice its value.
IMIR iinn iinp dc 0

.include $ROOT/benches/measure/nodeset.sp
.include $ROOT/benches/measure/core_replica.sp

.save v(vdd) i(vrs1a) i(vrs1b) i(vrs2a) i(vrs2b) i(vrpa) i(vrpb)
.save v(outp) v(outn) v(iinp) v(iinn)

.control
.include $ROOT/benches/measure/op_check.sp

dc IMIR -50u 50u 5u
.include $ROOT/benches/measure/zt.sp
.endc
.end
