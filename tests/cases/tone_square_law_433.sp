tone measurement, square-law output at 433 MHz
* ---------------------------------------------------------------------------
* tone_square_law_433.sp    Negative square-law output at 433 MHz
* ---------------------------------------------------------------------------
* expect: shift_mv 10 0.08
* expect: tone_mvpp 200 1
* expect: tone_gain 0.3489 0.001

.param ftone    = 433e6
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

* Vod = -2 (v(vdd) - 3.3)^2 on the negative output, so -10 mV
VOUTP outp 0 1.5
BOUTN outn 0 v = 1.5 + 2 * (v(vdd) - 3.3) * (v(vdd) - 3.3)

.control
set tone_target = 0.2
set tone_probe  = "v(vdd)"
set tone_label  = tone_mvpp
set tone_scale  = 1e3

.include $ROOT/benches/measure/tone_calibrate.sp
.include $ROOT/benches/measure/tone_shift.sp
.endc
.end
