tone measurement, linear response to the input tone
* ---------------------------------------------------------------------------
* tone_input_linear.sp    Linear output ripple averages to zero
* ---------------------------------------------------------------------------
* expect: shift_mv 0 0.002
* expect: tone_uapp 20 0.05

.param ftone    = 100e6
.param tone_amp = 0

.include $ROOT/benches/measure/tone_average.sp

* inputs with the tone in phase, 1 kohm each
IINP  0    iinp   dc 25u  sin(25u  {tone_amp} {ftone} {tone_delay})
IINN  0    iinn   dc -25u sin(-25u {tone_amp} {ftone} {tone_delay})
RINP  iinp 0      1k
RINN  iinn 0      1k

.save v(outp) v(outn) v(avg_out) @iinp[current]

* 100 mV peak ripple on outp alone
BOUTP outp 0 v = 1.5 + 10 * v(iinp)
VOUTN outn 0 1.5

.control
set tone_target    = 20u
set tone_amplitude = 10u
set tone_probe     = "@iinp[current]"
set tone_label     = tone_uapp
set tone_scale     = 1e6

.include $ROOT/benches/measure/tone_shift.sp
.endc
.end
