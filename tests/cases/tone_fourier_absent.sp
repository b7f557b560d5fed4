tone amplitude by its Fourier component, tone absent
* ---------------------------------------------------------------------------
* tone_fourier_absent.sp    3.3 V and a 10 MHz tone, nothing at 433 MHz
* ---------------------------------------------------------------------------
* expect: fourier_mvpp 0 0.5

VDD vdd  0 3.3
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
