* ---------------------------------------------------------------------------
* null_window.sp    Vod over whole chop periods, with its settling check
* ---------------------------------------------------------------------------
* Runs inside .control after a chopped transient. It expects window_stop,
* window_periods (at least 2) and settle_tolerance (V), and the constants
* clk_freq and div of logic.sp. It gives window_vod, the mean of Vod over
* the window, window_drift, the last period's mean less the first's, and
* window_ok, 1 when every period was measured and the drift is within the
* tolerance. It leaves null_vod, the vector of Vod, for later measures.

let chop_period  = 8 * 2^div / clk_freq
let null_vod     = v(outp) - v(outn)
let window_start = window_stop - window_periods * chop_period
let period_means = vector(window_periods)

* one mean a period, each measure checked
let k = 0
let found = 0
while k < window_periods
  let from = window_start + k * chop_period
  let to   = from + chop_period
  meas tran period_mean avg null_vod from=$&from to=$&to
  if length(period_mean) = 1
    let period_means[k] = period_mean
    let found = found + 1
  end
  unlet period_mean
  let k = k + 1
end

let window_vod   = mean(period_means)
let window_drift = period_means[window_periods - 1] - period_means[0]
let window_ok    = 0
if (found = window_periods) & (abs(window_drift) le settle_tolerance)
  let window_ok = 1
end
let window_vod_uv   = 1e6 * window_vod
let window_drift_uv = 1e6 * window_drift
echo "window_vod_uv = $&window_vod_uv"
echo "window_drift_uv = $&window_drift_uv"
echo "window_ok = $&window_ok"
