Rf mismatch term, no voltage on IINN
* ---------------------------------------------------------------------------
* rf_term_missing_input.sp    no voltage on IINN
* ---------------------------------------------------------------------------
* expect: fail rf_term_mv

* inputs at 1.65 V, so 16.5 uA flows in each Rf
VIP iinp 0 1.65
VIN iinn 0 0

* outputs one Rf drop above their inputs
VOP outp 0 1.815165
VON outn 0 1.815

.control
tran 1n 2u 0 10n
let window_start = 1.8u
let window_stop  = 2u
.include $ROOT/benches/measure/rf_term.sp
.endc
.end
