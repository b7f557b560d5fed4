* ---------------------------------------------------------------------------
* settle.sp    Settling time after the supply reaches 90 %
* ---------------------------------------------------------------------------

* limits
let settle_cm_band  = 20m
let settle_vod_band = 20m

* The settled state must hold for this long before the run ends, because a
* state entered at the last point says nothing about staying there.
let settle_hold = 5u

* The chopped mode settles to 1 mV, and holds it for eight chop periods.
if $?settle_chopped
  let settle_vod_band = 1m
  let settle_hold     = 2u
end

* settled state, point by point
let settle_target = output_cm_ratio * supply_voltage[length(supply_voltage) - 1]
let settle_good   = (abs((output_p + output_n)/2 - settle_target) lt settle_cm_band) & (abs(output_p - output_n) lt settle_vod_band) & core_good
let settle_bad    = 1 - settle_good

* A missing output or supply leaves settle_bad unmade, and the run fails.
let settle_inputs = 0
if length(settle_bad) eq length(time)
  let settle_inputs = 1
end

* supply at 90 %
let settle_supply_level = 0.9 * supply_voltage[length(supply_voltage) - 1]
let settle_start = -1
meas tran settle_start when supply_voltage=$&settle_supply_level rise=1

* last entry into the settled state
let settle_entry = -1
if vecmax(settle_bad) gt 0
  meas tran settle_entry when settle_bad=0.5 fall=last
else
  let settle_entry = time[0]
end

* verdict
* An amplifier that never settles, or settles too late to hold, reports the
* time from 90 % supply to the end of the run, so a dead core still gives
* the start-up row a figure (above its limit) to judge.
let settle_end = time[length(time) - 1]
let settle_ok  = 0
let settle_ok  = (settle_start gt 0) & (settle_entry ge 0) & (settle_bad[length(settle_bad) - 1] eq 0) & (settle_entry le settle_end - settle_hold)
if settle_ok eq 1
  let settle_us = 1e6 * (settle_entry - settle_start)
  * settled before the supply reached 90 %
  if settle_us lt 0
    let settle_us = 0
  end
  echo "settle_us = $&settle_us"
else
  if (settle_start gt 0) & (settle_inputs eq 1)
    let settle_us = 1e6 * (settle_end - settle_start)
    echo "settle: not settled and held within the run, reporting its length"
    echo "settle_us = $&settle_us"
  else
    echo "Error: no supply ramp or no outputs to judge"
  end
end
