* ---------------------------------------------------------------------------
* op_check.sp    Operating point, checked before any analysis uses it
* ---------------------------------------------------------------------------

* ngspice's last resort for an operating point is a short transient, which
* can end with a node floating or a loop in any state. An optran step of 0
* switches it off, so an operating point that Newton, gmin stepping and
* source stepping all miss voids the run. The setting holds for every
* analysis that follows.
optran 1 1 1 0 10u 0
op

* cores and output common mode
let op_cm_tolerance = 50m
.include $ROOT/benches/measure/core_read.sp
.include $ROOT/benches/measure/core.sp
let op_vcm          = (v(outp) + v(outn)) / 2
let op_vcm_error_mv = 1e3 * (op_vcm - output_cm_ratio * v(vdd))
echo "op_vcm_error_mv = $&op_vcm_error_mv"

* verdict
if (core_ok eq 0) | (abs(op_vcm_error_mv) gt 1e3 * op_cm_tolerance)
  echo "operating point: a dead core or an output common mode off its target, no figure"
  quit
end
