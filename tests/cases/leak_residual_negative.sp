null residual, falling steps
* ---------------------------------------------------------------------------
* leak_residual_negative.sp    Negative errors and residual, positive figure
* ---------------------------------------------------------------------------
* expect: leak_error_mv 20 0.001
* expect: leak_residual_uv 12 0.001

R1 a 0 1k
V1 a 0 1

.control
op
let before_vod  = -2e-3
let large_ok    = 1
let large_vod   = before_vod - 12e-6
let error_small = -5e-3
let error_large = -15e-3
let step_error  = 20e-3
.include $ROOT/benches/measure/leak_residual.sp
.endc
.end
