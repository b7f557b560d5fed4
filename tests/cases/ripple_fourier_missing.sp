ripple rejection from a transient without the supply node
* ---------------------------------------------------------------------------
* ripple_fourier_missing.sp    No vdd node, so no figure
* ---------------------------------------------------------------------------
* expect: fail ripple_db

VOQ outq 0 sin(0 0.5m 1meg)
BOP outp 0 v = 1.65 + v(outq)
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
