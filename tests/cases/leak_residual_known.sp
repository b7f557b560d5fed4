null residual, known errors
* ---------------------------------------------------------------------------
* leak_residual_known.sp    Errors short of 20 mV, so the residual is scaled
* ---------------------------------------------------------------------------
* expect: leak_error_mv 19.6 0.001
* expect: leak_residual_uv 10 0.001

R1 a 0 1k
V1 a 0 1

.control
op
let before_vod  = 1e-3
let large_ok    = 1
let large_vod   = before_vod + 9.8e-6
let error_small = 5e-3
let error_large = 14.6e-3
let step_error  = 20e-3
.include $ROOT/benches/measure/leak_residual.sp
.endc
.end
