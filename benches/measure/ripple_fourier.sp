* ---------------------------------------------------------------------------
* ripple_fourier.sp    Supply ripple rejection from a transient
* ---------------------------------------------------------------------------
* Runs inside .control after a chopped transient. It expects ripple_start,
* run_stop (two whole ripple periods later) and the variable ripple_freq.
* Each amplitude is the Fourier component at the ripple frequency over the
* two periods, which are eight whole chop periods, so the chop ripple and
* its harmonics fall out. The null must not drift: the mean Vod of the two
* ripple periods may differ by at most 20 uV.

let ripple_omega = 2 * pi * $ripple_freq
let ripple_mid   = (ripple_start + run_stop) / 2
let ripple_vod   = v(outp) - v(outn)
let ripple_vdd   = v(vdd)
let vod_cos = ripple_vod * cos(ripple_omega * time)
let vod_sin = ripple_vod * sin(ripple_omega * time)
let vdd_cos = ripple_vdd * cos(ripple_omega * time)
let vdd_sin = ripple_vdd * sin(ripple_omega * time)

* presets, which a failed measure leaves in view
let rvc = 1e30
let rvs = 1e30
let rdc = 1e30
let rds = 1e30
let first_half  = 1e30
let second_half = -1e30
meas tran rvc avg vod_cos from=$&ripple_start to=$&run_stop
meas tran rvs avg vod_sin from=$&ripple_start to=$&run_stop
meas tran rdc avg vdd_cos from=$&ripple_start to=$&run_stop
meas tran rds avg vdd_sin from=$&ripple_start to=$&run_stop
meas tran first_half  avg ripple_vod from=$&ripple_start to=$&ripple_mid
meas tran second_half avg ripple_vod from=$&ripple_mid to=$&run_stop

let ripple_output = 2 * sqrt(rvc^2 + rvs^2)
let ripple_supply = 2 * sqrt(rdc^2 + rds^2)
let ripple_drift_uv = 1e6 * (second_half - first_half)
echo "ripple_drift_uv = $&ripple_drift_uv"
if (rvc ge 1e29) | (rvs ge 1e29) | (rdc ge 1e29) | (rds ge 1e29)
  echo "ripple run failed: a Fourier measure gave no value"
else
  if ripple_supply < 0.05
    echo "ripple run failed: supply ripple at vdd below 0.05"
  else
    if abs(ripple_drift_uv) gt 20
      echo "null: Vod still drifts over the ripple periods, no figure"
    else
      let ripple_vdd_mv = 1e3 * ripple_supply
      echo "ripple_vdd_mv = $&ripple_vdd_mv"
      let ripple_db = 20 * log10(ripple_output / ripple_supply)
      echo "ripple_db = $&ripple_db"
    end
  end
end
