ramsense output offset
* ---------------------------------------------------------------------------
* offset.sp    Differential output offset after power-up
* ---------------------------------------------------------------------------

.include $ROOT/benches/fixture.sp

* power-up ramp and bench current, zero input
VSUP supply 0 pwl(0 0 10u {vdd})
IBS  0 ibias  pwl(0 0 10u 10u)

.include $ROOT/benches/measure/core_replica.sp

* mode, continuous unless the row sets chop
.param   chop = 0
.csparam chop = {chop}

.save v(outp) v(outn) v(iinp) v(iinn) v(supply) i(vrs1a) i(vrs1b) i(vrs2a) i(vrs2b) i(vrpa) i(vrpb)

.control
.include $ROOT/benches/measure/continuous.sp

tran 5n 20u 0 20n

* probes
.include $ROOT/benches/measure/core_read.sp
let output_p        = v(outp)
let output_n        = v(outn)
let supply_voltage  = v(supply)

* end of the run
let window_start = 19.8u
let window_stop  = 20u
.include $ROOT/benches/measure/core.sp
.include $ROOT/benches/measure/core_offset.sp

* Rf mismatch term
* Each Rf carries the input common-mode current into its 100 kohm mirror
* model, so I_cm x (Rf_n - Rf_p) reaches Vod whatever the amplifier does.
meas tran offset_iinp avg v(iinp) from=$&window_start to=$&window_stop
meas tran offset_iinn avg v(iinn) from=$&window_start to=$&window_stop
meas tran offset_outp avg v(outp) from=$&window_start to=$&window_stop
meas tran offset_outn avg v(outn) from=$&window_start to=$&window_stop
let rf_current_p = offset_iinp / 100k
let rf_current_n = offset_iinn / 100k
let rf_p         = (offset_outn - offset_iinp) / rf_current_p
let rf_n         = (offset_outp - offset_iinn) / rf_current_n
let rf_term_mv   = 1e3 * (rf_current_p + rf_current_n) / 2 * (rf_n - rf_p)
echo "rf_term_mv = $&rf_term_mv"
.endc
.end
