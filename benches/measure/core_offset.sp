* ---------------------------------------------------------------------------
* core_offset.sp    Output offset with common-mode and CMFB range checks
* ---------------------------------------------------------------------------

* limits
* Each stage-2 pull-down carries about 25 uA at balance, so one below 5 uA
* means that CMFB2 has almost run out of range.
let offset_cm_tolerance   = 50m
let offset_pulldown_floor = 5u

* window means
let offset_vod_mean        = -1e3
let offset_vcm_mean        = -1e3
let offset_pulldown_a_mean = -1
let offset_pulldown_b_mean = -1
let offset_vod = output_p - output_n
let offset_vcm = (output_p + output_n) / 2
meas tran offset_vod_mean        avg offset_vod        from=$&window_start to=$&window_stop
meas tran offset_vcm_mean        avg offset_vcm        from=$&window_start to=$&window_stop
meas tran offset_pulldown_a_mean avg cmfb_pulldown_a   from=$&window_start to=$&window_stop
meas tran offset_pulldown_b_mean avg cmfb_pulldown_b   from=$&window_start to=$&window_stop

* common mode against its absolute target
let offset_cm_target = output_cm_ratio * supply_voltage[length(supply_voltage) - 1]
let vcm_error_mv     = 1e3 * (offset_vcm_mean - offset_cm_target)
let pulldown_a_ua    = 1e6 * offset_pulldown_a_mean
let pulldown_b_ua    = 1e6 * offset_pulldown_b_mean
let vos_mv           = 1e3 * abs(offset_vod_mean)
echo "vcm_error_mv = $&vcm_error_mv"
echo "pulldown_a_ua = $&pulldown_a_ua"
echo "pulldown_b_ua = $&pulldown_b_ua"

* verdict
let offset_cm_ok = 0
let offset_cm_ok = abs(offset_vcm_mean - offset_cm_target) le offset_cm_tolerance
let offset_cmfb_ok = 0
let offset_cmfb_ok = (offset_pulldown_a_mean ge offset_pulldown_floor) & (offset_pulldown_b_mean ge offset_pulldown_floor)
if offset_cm_ok eq 0
  echo "Error: output common mode is off its target"
end
if offset_cmfb_ok eq 0
  echo "Error: a stage-2 CMFB pull-down has run out of range"
end
if (offset_cm_ok eq 1) & (offset_cmfb_ok eq 1) & (core_ok eq 1)
  echo "vos_mv = $&vos_mv"
end
