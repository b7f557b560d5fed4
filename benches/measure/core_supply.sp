* ---------------------------------------------------------------------------
* core_supply.sp    Mean supply current over the window
* ---------------------------------------------------------------------------

* window mean
let supply_mean = -1
meas tran supply_mean avg supply_current from=$&window_start to=$&window_stop
let idd_ma = 1e3 * supply_mean

* verdict
* The figure is withheld while a core is dead, because the supply current
* of a dead amplifier meets the limit easily.
if supply_mean gt 0
  if core_ok eq 1
    echo "idd_ma = $&idd_ma"
  end
else
  echo "Error: no supply current in the window"
end
