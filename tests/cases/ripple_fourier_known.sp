ripple rejection from a transient, known components
* ---------------------------------------------------------------------------
* ripple_fourier_known.sp    0.5 mV of Vod over 50 mV of supply ripple
* ---------------------------------------------------------------------------
* Vod carries 0.5 mV at 1 MHz in quadrature with the supply ripple, and a
* chop ripple of 2 mVpp at 4 MHz, which two whole ripple periods cancel.
* 20 log10(0.5 mV / 50 mV) is -40 dB.
* expect: ripple_db -40 0.05
* expect: ripple_vdd_mv 50 0.05
* expect: ripple_drift_uv 0 2

VDD vdd  0 sin(3.3 0.05 1meg)
VOQ outq 0 sin(0 0.5m 1meg 0 0 90)
VOC outc 0 pulse(0 2m 37n 1n 1n 124n 250n)
BOP outp 0 v = 1.65 + v(outq) + v(outc)
VON outn 0 1.65

.param   ripple_start = 2u
.csparam ripple_start = {ripple_start}

.control
set ripple_freq = 1e6
tran 0.5n 4u 0 0.5n
let run_stop = ripple_start + 2u
.include $ROOT/benches/measure/ripple_fourier.sp
.endc
.end
