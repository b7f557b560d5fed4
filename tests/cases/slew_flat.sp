slew measurement with a dead negative output
* ---------------------------------------------------------------------------
* slew_flat.sp    OUTN never moves
* ---------------------------------------------------------------------------
* expect: fail asym_pct

* linear ramps from 1 us and from 2 us
VOP outp 0 pwl(0 2.315 1u 2.315 1.125u 1.315 2u 1.315 2.1u 2.315)
VON outn 0 dc 1.815

.control
tran 1n 3u 0 1n
let output_p    = v(outp)
let output_n    = v(outn)
let edge_first  = 1u
let edge_second = 2u
let edge_end    = 2.9u
.include $ROOT/benches/measure/settle_slew.sp
.endc
.end
