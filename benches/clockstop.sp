ramsense clock stop in the chopped mode
* ---------------------------------------------------------------------------
* clockstop.sp    Clock stopped inside a DMA window, then restarted
* ---------------------------------------------------------------------------

.include $ROOT/benches/fixture.sp

* mode, chopped unless the row sets chop
.param   chop = 1
.csparam chop = {chop}

* The clock stops 16 ns into the DMA window of the ninth chop period, after
* its last rising edge, and runs again 5 us later.
.param clk_stop    = 2.22u
.param clk_restart = 7.22u
.csparam clk_stop    = {clk_stop}
.csparam clk_restart = {clk_restart}

* supply, bench current, zero input
VSUP supply 0 {vdd}
IBS  0 ibias  10u
IINP 0 iinp   0
IINN 0 iinn   0
.include $ROOT/benches/measure/nodeset.sp

* A current into the stage-1 outputs stands for a stage-1 offset of about
* 6.6 mV (2.4 uA a side over Gm1 of 0.36 mS at tt), the worst of the
* locked seeds, so the null holds a real value when the clock stops.
ISTAGEP 0         xdut.midp 2.4u
ISTAGEN xdut.midn 0         2.4u

.include $ROOT/benches/measure/core_replica.sp

.save v(outp) v(outn) v(vdd) v(xdut.xnl.en) i(vrs1a) i(vrs1b) i(vrs2a) i(vrs2b) i(vrpa) i(vrpb)

.control
if chop eq 0
  echo "clockstop: the clock matters only in the chopped mode, no figure"
  quit
end

let run_stop = clk_restart + 2.5u
.include $ROOT/benches/measure/chop_run.sp
.include $ROOT/benches/measure/op_start.sp

* null acquired before the stop, six periods from the first EN edge
let window_periods   = 2
let settle_tolerance = 20u
let window_stop      = clk_stop
.include $ROOT/benches/measure/null_window.sp
let before_ok = window_ok

* watchdog: EN must fall during the stop and rise after the restart
let en_level = 0
meas tran en_level min v(xdut.xnl.en) from=$&clk_stop to=$&clk_restart
let en_dropped = en_level lt 0.1 * v(vdd)[0]
echo "en_dropped = $&en_dropped"

* largest Vod from the stop to the end, the null settled again at the end
let vod_high = 1e30
let vod_low  = -1e30
meas tran vod_high max null_vod from=$&clk_stop to=$&run_stop
meas tran vod_low  min null_vod from=$&clk_stop to=$&run_stop
let window_stop = run_stop
.include $ROOT/benches/measure/null_window.sp
if (before_ok eq 1) & (window_ok eq 1) & (vod_high lt 1e29) & (vod_low gt -1e29)
  let vod_max_mv = 1e3 * abs(vod_low)
  if abs(vod_high) gt abs(vod_low)
    let vod_max_mv = 1e3 * abs(vod_high)
  end
  echo "vod_max_mv = $&vod_max_mv"
else
  echo "clockstop: the null did not settle before the stop or after the restart, no figure"
end
.endc
.end
