Rf mismatch term, Rf_n 10 ohm above Rf_p
* ---------------------------------------------------------------------------
* rf_term_known.sp    Rf_n 10 ohm above Rf_p
* ---------------------------------------------------------------------------
* expect: rf_term_mv 0.165 0.0001

* inputs at 1.65 V, so 16.5 uA flows in each Rf
VIP iinp 0 1.65
VIN iinn 0 1.65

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
