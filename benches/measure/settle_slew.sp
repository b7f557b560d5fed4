* ---------------------------------------------------------------------------
* settle_slew.sp    20-80 % slew rates and their asymmetry
* ---------------------------------------------------------------------------

* An edge smaller than this is taken as a dead or garbled output.
let slew_minimum_step = 0.1

* both edges of each output
* Each edge runs from the level at its own start to the level at the start
* of the next edge (or the end of the run), so every one must start from a
* settled plateau.
foreach side p n
  let slew_wave = output_$side

  let slew_level_1 = 0
  let slew_level_2 = 0
  let slew_level_3 = 0
  meas tran slew_level_1 find slew_wave at=$&edge_first
  meas tran slew_level_2 find slew_wave at=$&edge_second
  meas tran slew_level_3 find slew_wave at=$&edge_end
  let slew_step_1 = slew_level_2 - slew_level_1
  let slew_step_2 = slew_level_3 - slew_level_2

  let slew_low_1  = slew_level_1 + 0.2 * slew_step_1
  let slew_high_1 = slew_level_1 + 0.8 * slew_step_1
  let slew_low_2  = slew_level_2 + 0.2 * slew_step_2
  let slew_high_2 = slew_level_2 + 0.8 * slew_step_2
  let slew_time_low_1  = -1
  let slew_time_high_1 = -1
  let slew_time_low_2  = -1
  let slew_time_high_2 = -1
  meas tran slew_time_low_1  when slew_wave=$&slew_low_1  td=$&edge_first  cross=1
  meas tran slew_time_high_1 when slew_wave=$&slew_high_1 td=$&edge_first  cross=1
  meas tran slew_time_low_2  when slew_wave=$&slew_low_2  td=$&edge_second cross=1
  meas tran slew_time_high_2 when slew_wave=$&slew_high_2 td=$&edge_second cross=1

  let slew_valid_$side = (abs(slew_step_1) ge slew_minimum_step) & (abs(slew_step_2) ge slew_minimum_step) & (slew_step_1 * slew_step_2 lt 0) & (slew_time_low_1 ge edge_first) & (slew_time_high_1 gt slew_time_low_1) & (slew_time_high_1 le edge_second) & (slew_time_low_2 ge edge_second) & (slew_time_high_2 gt slew_time_low_2) & (slew_time_high_2 le edge_end)

  let slew_rate_1 = 0.6e-6 * abs(slew_step_1) / (slew_time_high_1 - slew_time_low_1)
  let slew_rate_2 = 0.6e-6 * abs(slew_step_2) / (slew_time_high_2 - slew_time_low_2)
  let slew_rise_$side = (slew_step_1 gt 0) * slew_rate_1 + (slew_step_2 gt 0) * slew_rate_2
  let slew_fall_$side = (slew_step_1 lt 0) * slew_rate_1 + (slew_step_2 lt 0) * slew_rate_2
end

* worst asymmetry of the two outputs
let slew_asym_p = 100 * abs(slew_rise_p - slew_fall_p) / ((slew_rise_p + slew_fall_p) / 2)
let slew_asym_n = 100 * abs(slew_rise_n - slew_fall_n) / ((slew_rise_n + slew_fall_n) / 2)
let asym_pct = slew_asym_p
if slew_asym_n gt slew_asym_p
  let asym_pct = slew_asym_n
end
if (slew_valid_p eq 1) & (slew_valid_n eq 1)
  echo "outp_rise_vus = $&slew_rise_p"
  echo "outp_fall_vus = $&slew_fall_p"
  echo "outn_rise_vus = $&slew_rise_n"
  echo "outn_fall_vus = $&slew_fall_n"
  echo "asym_pct = $&asym_pct"
else
  echo "Error: an output edge is missing or out of order"
end
