tone amplitude by its Fourier component, probe missing
* ---------------------------------------------------------------------------
* tone_fourier_missing.sp    The probe names a node that does not exist
* ---------------------------------------------------------------------------
* expect: fail fourier_mvpp

VDD vdd 0 sin(3.3 0.1 433meg)
RDD vdd 0 1k

.control
tran 50p 0.6u 0 50p
let fourier_freq = 433e6
let fourier_from = 0.1u
let fourier_to   = 0.6u
set fourier_probe = "v(probe)"
.include $ROOT/benches/measure/tone_fourier.sp
if fourier_pp lt 1e29
  let fourier_mvpp = 1e3 * fourier_pp
  echo "fourier_mvpp = $&fourier_mvpp"
end
.endc
.end
