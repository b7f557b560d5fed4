* ---------------------------------------------------------------------------
* rf_term.sp    Output offset from the mismatch of the two Rf
* ---------------------------------------------------------------------------

* Each Rf carries the input common-mode current into its 100 kohm mirror
* model, so I_cm x (Rf_n - Rf_p) reaches Vod whatever the amplifier does.
* The inputs are MOS gates, so at zero input each Rf current is its input
* voltage over 100 kohm. A failed measure keeps its preset, which gives no
* figure.
let rf_input_p  = 0
let rf_input_n  = 0
let rf_output_p = 0
let rf_output_n = 0
meas tran rf_input_p  avg v(iinp) from=$&window_start to=$&window_stop
meas tran rf_input_n  avg v(iinn) from=$&window_start to=$&window_stop
meas tran rf_output_p avg v(outp) from=$&window_start to=$&window_stop
meas tran rf_output_n avg v(outn) from=$&window_start to=$&window_stop

if (rf_input_p gt 0) & (rf_input_n gt 0) & (rf_output_p gt 0) & (rf_output_n gt 0)
  let rf_current_p = rf_input_p / 100k
  let rf_current_n = rf_input_n / 100k
  let rf_p         = (rf_output_n - rf_input_p) / rf_current_p
  let rf_n         = (rf_output_p - rf_input_n) / rf_current_n
  let rf_term_mv   = 1e3 * (rf_current_p + rf_current_n) / 2 * (rf_n - rf_p)
  echo "rf_term_mv = $&rf_term_mv"
else
  echo "rf term: an input or output is missing, no figure"
end
