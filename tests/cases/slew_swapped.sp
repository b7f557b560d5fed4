slew measurement on known ramps, worst on the negative output
* ---------------------------------------------------------------------------
* slew_swapped.sp    OUTP rises first, OUTN has the larger asymmetry
* ---------------------------------------------------------------------------
* expect: outp_rise_vus 6 0.001
* expect: outp_fall_vus 6.3 0.001
* expect: outn_rise_vus 7 0.001
* expect: outn_fall_vus 9 0.001
* expect: asym_pct 25 0.001

* linear ramps from 1 us and from 2 us
VOP outp 0 pwl(0 1.315 1u 1.315 1.166667u 2.315 2u 2.315 2.15873u 1.315)
VON outn 0 pwl(0 2.315 1u 2.315 1.111111u 1.315 2u 1.315 2.142857u 2.315)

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
