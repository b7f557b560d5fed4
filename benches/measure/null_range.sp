* ---------------------------------------------------------------------------
* null_range.sp    Residual of the null after the large step
* ---------------------------------------------------------------------------
* Runs inside .control. It expects large_ok and large_vod from the window
* after the large step, before_vod from the window before the first step,
* and step_large, the total bench current a side. A null that cancels the
* step leaves Vod where it was before.

let range_step_ua     = 1e6 * step_large
let range_residual_uv = 1e6 * abs(large_vod - before_vod)
echo "range_step_ua = $&range_step_ua"
if large_ok eq 1
  echo "range_residual_uv = $&range_residual_uv"
else
  echo "null range: Vod still drifts after the large step, no residual"
end
