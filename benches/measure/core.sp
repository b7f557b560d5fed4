* ---------------------------------------------------------------------------
* core.sp    Core branch currents against half their design value
* ---------------------------------------------------------------------------

* design values
let core_design_stage1 = 40u
let core_design_stage2 = 60u
let output_cm_ratio    = 0.55

* per-point test
let core_good = (core_stage1_a ge core_design_stage1/2) & (core_stage1_b ge core_design_stage1/2) & (core_stage2_a ge core_design_stage2/2) & (core_stage2_b ge core_design_stage2/2)

* window means
* meas avg clips its window to the record and gives 0 for an empty one, so
* the window is checked first. A failed meas keeps the old value, so every
* mean starts at -1 and a missing record reads as a dead core.
let core_window_ok = 1
if length(core_stage1_a) gt 1
  let core_window_ok = 0
  let core_window_ok = (window_start ge time[0]) & (window_stop le time[length(time) - 1] + 1p) & (window_stop gt window_start)
end
foreach branch stage1_a stage1_b stage2_a stage2_b
  let core_mean_$branch = -1
  if length(core_$branch) gt 1
    meas tran core_mean_$branch avg core_$branch from=$&window_start to=$&window_stop
  else
    let core_mean_$branch = core_$branch
  end
end

* report
let core_stage1_a_ua = 1e6 * core_mean_stage1_a
let core_stage1_b_ua = 1e6 * core_mean_stage1_b
let core_stage2_a_ua = 1e6 * core_mean_stage2_a
let core_stage2_b_ua = 1e6 * core_mean_stage2_b
echo "core_stage1_a_ua = $&core_stage1_a_ua"
echo "core_stage1_b_ua = $&core_stage1_b_ua"
echo "core_stage2_a_ua = $&core_stage2_a_ua"
echo "core_stage2_b_ua = $&core_stage2_b_ua"

* verdict
* A dead core is reported without the word Error, which would void the whole
* run: the benches withhold their own figure on it, except start-up, whose
* settling time counts the cores point by point.
let core_ok = 0
let core_ok = (core_window_ok eq 1) & (core_mean_stage1_a ge core_design_stage1/2) & (core_mean_stage1_b ge core_design_stage1/2) & (core_mean_stage2_a ge core_design_stage2/2) & (core_mean_stage2_b ge core_design_stage2/2)
if core_window_ok eq 0
  echo "Error: the mean window lies outside the record"
else
  if core_ok eq 0
    echo "core: a core branch carries less than half its design current"
  end
end
