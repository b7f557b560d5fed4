null window without the negative output
* ---------------------------------------------------------------------------
* null_window_missing.sp    No outn node, so no figure
* ---------------------------------------------------------------------------
* expect: fail

VOP outp 0 1.651
ROP outp 0 1k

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
