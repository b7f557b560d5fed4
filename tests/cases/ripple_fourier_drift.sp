ripple rejection from a transient, output still drifting
* ---------------------------------------------------------------------------
* ripple_fourier_drift.sp    Vod rising 50 uV between the two ripple periods
* ---------------------------------------------------------------------------
* The two ripple periods differ in mean Vod by 50 uV, beyond the 20 uV that
* a settled null allows, so no figure is given.
* expect: ripple_drift_uv 50 2
* expect: fail ripple_db

VDD vdd  0 sin(3.3 0.05 1meg)
VOQ outq 0 sin(0 0.5m 1meg)
VOR outr 0 pwl(0 0 2u 0 4u 100u)
BOP outp 0 v = 1.65 + v(outq) + v(outr)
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
