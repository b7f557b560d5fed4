tone measurement, no differential output
* ---------------------------------------------------------------------------
* tone_missing_output.sp    Outputs left out of the deck
* ---------------------------------------------------------------------------
* expect: fail shift_mv

.param ftone    = 100e6
.param tone_amp = 0

.include $ROOT/benches/measure/tone_average.sp

* board and die
VSUP  supply 0      3.3
LCHK  supply board  10u
LPIN  board  pin    1n
RPIN  pin    vdd    0.2
CDIE  vdd    0      20p

* tone path
VTONE tone   0      dc 0 ac 1 sin(0 {tone_amp} {ftone} {tone_delay})
RTONE tone   couple 50
CTONE couple board  1n

.control
set tone_target = 0.2
set tone_probe  = "v(vdd)"
set tone_label  = tone_mvpp
set tone_scale  = 1e3

.include $ROOT/benches/measure/tone_calibrate.sp
.include $ROOT/benches/measure/tone_shift.sp
.endc
.end
