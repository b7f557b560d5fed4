null residual without the large step's error
* ---------------------------------------------------------------------------
* leak_residual_missing.sp    No input error of the large step, so no figure
* ---------------------------------------------------------------------------
* expect: fail leak_residual_uv

R1 a 0 1k
V1 a 0 1

.control
op
let before_vod  = 1e-3
let large_ok    = 1
let large_vod   = before_vod + 1e-5
let error_small = 5e-3
let step_error  = 20e-3
.include $ROOT/benches/measure/leak_residual.sp
.endc
.end
