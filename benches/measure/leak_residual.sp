* ---------------------------------------------------------------------------
* leak_residual.sp    Null residual for a 20 mV input error
* ---------------------------------------------------------------------------
* Runs inside .control. It expects before_vod (Vod before the first step),
* large_ok and large_vod (the window after the large step), error_small and
* error_large (the input error V(IINP) - V(IINN) that each step made in its
* first period, against the period before it), and step_error (V).

* The bench sets the large step so that both together make step_error at
* the input, from the small step's error alone. Where Gm1 curves they miss
* it slightly, so the residual is scaled to step_error by the error that
* they made.
let leak_error = abs(error_small + error_large)
if (large_ok eq 1) & (leak_error gt 0)
  let leak_error_mv    = 1e3 * leak_error
  let leak_residual_uv = 1e6 * abs(large_vod - before_vod) * step_error / leak_error
  echo "leak_error_mv = $&leak_error_mv"
  echo "leak_residual_uv = $&leak_residual_uv"
else
  echo "leak residual: Vod still drifts after the large step, or no input error, no figure"
end
