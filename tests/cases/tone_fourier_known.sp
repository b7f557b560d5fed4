tone amplitude by its Fourier component, on a supply level
* ---------------------------------------------------------------------------
* tone_fourier_known.sp    200 mVpp at 433 MHz on 3.3 V, partial periods
* ---------------------------------------------------------------------------
* The window of 0.5 us holds 216.5 periods, so the 3.3 V level would leak
* about 20 mVpp into the component if it were left in. A 10 MHz tone of
* 50 mVpp beside it falls out.
* expect: fourier_mvpp 200 0.5

VDD vdd  0 sin(3.3 0.1 433meg)
VLF lf   0 sin(0 25m 10meg)
BPR probe 0 v = v(vdd) + v(lf)

.control
tran 50p 0.6u 0 50p
let fourier_freq = 433e6
let fourier_from = 0.1u
let fourier_to   = 0.6u
set fourier_probe = "v(probe)"
.include $ROOT/benches/measure/tone_fourier.sp
let fourier_mvpp = 1e3 * fourier_pp
echo "fourier_mvpp = $&fourier_mvpp"
.endc
.end
