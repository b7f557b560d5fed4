* ---------------------------------------------------------------------------
* op_start.sp    Operating point of a chopped transient, from its first point
* ---------------------------------------------------------------------------
* Icarus in d_cosim allows one analysis a process, so a chopped bench runs
* no op of its own. Its transient starts from the operating point, and its
* first point is checked as op_check.sp checks an op: both cores at least
* half their design current and the output common mode within 50 mV of
* 0.55 VDD. Runs inside .control after the transient, and quits without a
* figure on a dead or misplaced operating point.

let op_cm_tolerance = 50m
.include $ROOT/benches/measure/core_read.sp
let op_core_ok = (core_stage1_a[0] ge 20u) & (core_stage1_b[0] ge 20u) & (core_stage2_a[0] ge 30u) & (core_stage2_b[0] ge 30u)
let op_vcm          = (v(outp)[0] + v(outn)[0]) / 2
let op_vcm_error_mv = 1e3 * (op_vcm - 0.55 * v(vdd)[0])
echo "op_vcm_error_mv = $&op_vcm_error_mv"

if (op_core_ok eq 0) | (abs(op_vcm_error_mv) gt 1e3 * op_cm_tolerance)
  echo "operating point: a dead core or an output common mode off its target, no figure"
  quit
end
