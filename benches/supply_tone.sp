ramsense supply tone rectification
* ---------------------------------------------------------------------------
* supply_tone.sp    Output shift from a 200 mVpp supply tone
* ---------------------------------------------------------------------------

.include $ROOT/benches/fixture.sp
.include $ROOT/benches/measure/tone_average.sp

.param tone_amp = 0

* supply, bench current and input
VSUP supply 0     {vdd}
IBS  0      ibias 10u
IINP 0      iinp  25u
IINN 0      iinn  -25u

* tone into the board node
* The tone starts at zero phase, which is the steady state of the die node.
* A cosine start steps the die node and rings the pin model for about 200
* periods.
VTONE tone   0     dc 0 ac 1 sin(0 {tone_amp} {ftone} {tone_delay})
RTONE tone   couple 50
CTONE couple board  1n

* mode, continuous unless the row sets chop
.param   chop = 0
.csparam chop = {chop}

* chopped mode: logic absent for the operating-point check and the
* calibration, tone start, breakpoints
.param logic_live = 0
.include $ROOT/benches/measure/tone_points.sp

.include $ROOT/benches/measure/nodeset.sp
.include $ROOT/benches/measure/core_replica.sp

.save i(vrs1a) i(vrs1b) i(vrs2a) i(vrs2b) i(vrpa) i(vrpb)
.save v(outp) v(outn) v(vdd) v(avg_out)

.control
.include $ROOT/benches/measure/op_check.sp

set tone_target = 0.2
set tone_probe  = "v(vdd)"
set tone_label  = tone_mvpp
set tone_scale  = 1e3

.include $ROOT/benches/measure/tone_calibrate.sp
if chop eq 0
  .include $ROOT/benches/measure/tone_shift.sp
else
  .include $ROOT/benches/measure/tone_chop.sp
end
.endc
.end
