null window on an output still settling
* ---------------------------------------------------------------------------
* null_window_drift.sp    Vod falling 100 uV a period through the window
* ---------------------------------------------------------------------------
* Over four periods the last mean lies 300 uV below the first, beyond the
* 20 uV tolerance, so the window is not settled. The mean over the window
* is its value at the middle, 1 mV.
* expect: window_vod_uv 1000 1
* expect: window_drift_uv -300 1
* expect: window_ok 0 0.1

VOP outp 0 pwl(0 1.6512 2u 1.6512 3u 1.6508)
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
