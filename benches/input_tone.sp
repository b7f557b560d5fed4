ramsense common-mode input tone rectification
* ---------------------------------------------------------------------------
* input_tone.sp    Output shift from a 20 uApp common-mode input tone
* ---------------------------------------------------------------------------

.param ftone    = 100e6
.param tone_amp = 0

.include $ROOT/benches/fixture.sp
.include $ROOT/benches/measure/tone_average.sp

* supply and bench current
VSUP supply 0     {vdd}
IBS  0      ibias 10u

* input with the tone in phase on both sides
IINP 0      iinp  dc 25u  sin(25u  {tone_amp} {ftone} {tone_delay})
IINN 0      iinn  dc -25u sin(-25u {tone_amp} {ftone} {tone_delay})

* mode, continuous unless the row sets chop
.param   chop = 0
.csparam chop = {chop}

* chopped mode: logic absent for the operating-point check, tone start,
* breakpoints
.param logic_live = 0
.include $ROOT/benches/measure/tone_points.sp

.include $ROOT/benches/measure/nodeset.sp
.include $ROOT/benches/measure/core_replica.sp

.save i(vrs1a) i(vrs1b) i(vrs2a) i(vrs2b) i(vrpa) i(vrpb)
.save v(outp) v(outn) v(vdd) v(avg_out) @iinp[current]

.control
.include $ROOT/benches/measure/op_check.sp

set tone_target    = 20u
set tone_amplitude = 10u
set tone_probe     = "@iinp[current]"
set tone_label     = tone_uapp
set tone_scale     = 1e6

if chop eq 0
  .include $ROOT/benches/measure/tone_shift.sp
else
  .include $ROOT/benches/measure/tone_chop.sp
end
.endc
.end
