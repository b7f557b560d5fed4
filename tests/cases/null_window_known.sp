null window on a settled output with chop ripple
* ---------------------------------------------------------------------------
* null_window_known.sp    1 mV offset under a 4 MHz ripple of 2 mVpp
* ---------------------------------------------------------------------------
* The ripple is a square wave of one chop period (250 ns at 32 MHz, DIV 0)
* that starts at an odd phase, so any window of whole periods averages it
* out to 1 mV, and one a quarter period short would read up to 1.33 mV.
* expect: window_vod_uv 1000 5
* expect: window_drift_uv 0 5
* expect: window_ok 1 0.1

VOP outp 0 pulse(1.652 1.650 37n 1n 1n 124n 250n)
VON outn 0 1.650

.param clk_freq = 32meg
.param div      = 0
.csparam clk_freq = {clk_freq}
.csparam div      = {div}

.control
tran 0.5n 3u 0 0.5n
let window_stop      = 3u
let window_periods   = 4
let settle_tolerance = 20u
.include $ROOT/benches/measure/null_window.sp
.endc
.end
