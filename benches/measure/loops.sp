* ---------------------------------------------------------------------------
* loops.sp    Phase margin of one broken loop by double injection
* ---------------------------------------------------------------------------
* Control-section text, included once for each loop. The deck sets
* loop_figure (the name to print) and loop_sides (one drive node, or the two
* drive nodes of a differential loop, which are driven in antiphase), and may
* set loop_fc_figure, the name under which the crossover in MHz is printed. Each
* drive node D is broken by 'vbreak_D LOAD D dc 0 ac 0', plus side on the
* load, and fed by 'ibreak_D 0 D dc 0 ac 0'. loop_fstart, loop_fstop and
* loop_points (per decade) may override the sweep.
*
* T = -(vx + iy) / (1 + vx + iy) combines the two runs, where vx is the drive
* node voltage for a unit voltage injection and iy the current into the load
* for a unit current injection. This is the combination (Tv Ti - 1) /
* (Tv + Ti + 2) of Middlebrook, "Measurement of loop gain in feedback
* systems", rewritten in the two readings of Tian's probe ("Striving for
* small-signal stability").

* ---------------------------------------------------------------------------
* Inputs
* ---------------------------------------------------------------------------

* The working vectors go to a new plot. A vector made while the const plot is
* current would be seen from every later plot and pass for a fresh result.
* The first vector of a plot is its scale and cannot be unlet.
setplot new
let loop_scale = 0

set loop_ready
unset loop_first
unset loop_second
unset loop_extra
if $?loop_figure = 0
  echo "loops: loop_figure is not set, no margin printed"
  set loop_figure = unnamed
  unset loop_ready
end
if $?loop_sides = 0
  echo "loops: loop_sides of $loop_figure is not set, no margin printed"
  unset loop_ready
end
if $?loop_fstart = 0
  set loop_fstart = 1k
end
if $?loop_fstop = 0
  set loop_fstop = 10g
end
if $?loop_points = 0
  set loop_points = 40
end

* sides
* Shell variables carry the sides across the runs, because each run makes
* a new current plot.
if $?loop_ready
  foreach loop_side $loop_sides
    if $?loop_second
      set loop_extra = $loop_side
    else
      if $?loop_first
        set loop_second = $loop_side
      else
        set loop_first = $loop_side
      end
    end
  end
  if $?loop_first = 0 or $?loop_extra = 1
    echo "loops: $loop_figure needs one or two sides, no margin printed"
    unset loop_ready
  end
end

* Antiphase halves of 0.5 make the differential injection exactly one unit.
set loop_amplitude = 1
set loop_side_count = 1
if $?loop_second
  set loop_amplitude = 0.5
  set loop_side_count = 2
end

* ---------------------------------------------------------------------------
* Voltage injection
* ---------------------------------------------------------------------------

* Every source is read back, because a failed alter does not stop the run.
if $?loop_ready
  alter vbreak_$loop_first acmag   = $loop_amplitude
  alter vbreak_$loop_first acphase = 0
  alter ibreak_$loop_first acmag   = 0
  let loop_set = 0
  unlet loop_on_mag loop_on_phase loop_off_mag
  let loop_on_mag   = @vbreak_{$loop_first}[acmag]
  let loop_on_phase = @vbreak_{$loop_first}[acphase]
  let loop_off_mag  = @ibreak_{$loop_first}[acmag]
  if loop_on_mag = $loop_amplitude and loop_on_phase = 0 and loop_off_mag = 0
    let loop_set = loop_set + 1
  end
  if $?loop_second
    alter vbreak_$loop_second acmag   = $loop_amplitude
    alter vbreak_$loop_second acphase = 180
    alter ibreak_$loop_second acmag   = 0
    unlet loop_on_mag loop_on_phase loop_off_mag
    let loop_on_mag   = @vbreak_{$loop_second}[acmag]
    let loop_on_phase = @vbreak_{$loop_second}[acphase]
    let loop_off_mag  = @ibreak_{$loop_second}[acmag]
    if loop_on_mag = $loop_amplitude and loop_on_phase = 180 and loop_off_mag = 0
      let loop_set = loop_set + 1
    end
  end
  if loop_set <> $loop_side_count
    echo "loops: break sources of $loop_figure are missing, no margin printed"
    unset loop_ready
  end
end

* Without a new plot the analysis failed, and the vectors would come from an
* earlier run.
if $?loop_ready
  set loop_old_plot = "$curplot"
  ac dec $loop_points $loop_fstart $loop_fstop
  set loop_voltage_plot = "$curplot"
  strcmp loop_fresh "$loop_voltage_plot" "$loop_old_plot"
  if $loop_fresh = 0
    echo "loops: voltage run of $loop_figure failed, no margin printed"
    unset loop_ready
  end
end

if $?loop_ready
  if $?loop_second
    let loop_vx = v($loop_first) - v($loop_second)
  else
    let loop_vx = v($loop_first)
  end
end

* ---------------------------------------------------------------------------
* Current injection
* ---------------------------------------------------------------------------

if $?loop_ready
  alter vbreak_$loop_first acmag   = 0
  alter ibreak_$loop_first acmag   = $loop_amplitude
  alter ibreak_$loop_first acphase = 0
  let loop_set = 0
  unlet loop_on_mag loop_on_phase loop_off_mag
  let loop_on_mag   = @ibreak_{$loop_first}[acmag]
  let loop_on_phase = @ibreak_{$loop_first}[acphase]
  let loop_off_mag  = @vbreak_{$loop_first}[acmag]
  if loop_on_mag = $loop_amplitude and loop_on_phase = 0 and loop_off_mag = 0
    let loop_set = loop_set + 1
  end
  if $?loop_second
    alter vbreak_$loop_second acmag   = 0
    alter ibreak_$loop_second acmag   = $loop_amplitude
    alter ibreak_$loop_second acphase = 180
    unlet loop_on_mag loop_on_phase loop_off_mag
    let loop_on_mag   = @ibreak_{$loop_second}[acmag]
    let loop_on_phase = @ibreak_{$loop_second}[acphase]
    let loop_off_mag  = @vbreak_{$loop_second}[acmag]
    if loop_on_mag = $loop_amplitude and loop_on_phase = 180 and loop_off_mag = 0
      let loop_set = loop_set + 1
    end
  end
  if loop_set <> $loop_side_count
    echo "loops: break sources of $loop_figure are missing, no margin printed"
    unset loop_ready
  end
end

if $?loop_ready
  ac dec $loop_points $loop_fstart $loop_fstop
  set loop_current_plot = "$curplot"
  strcmp loop_fresh "$loop_current_plot" "$loop_voltage_plot"
  if $loop_fresh = 0
    echo "loops: current run of $loop_figure failed, no margin printed"
    unset loop_ready
  end
end

* The break source current flows from the load into the drive node.
if $?loop_ready
  if $?loop_second
    let loop_iy = i(vbreak_$loop_second) - i(vbreak_$loop_first)
  else
    let loop_iy = -i(vbreak_$loop_first)
  end
end

* sources back to rest
if $?loop_first
  alter vbreak_$loop_first acmag = 0
  alter ibreak_$loop_first acmag = 0
end
if $?loop_second
  alter vbreak_$loop_second acmag = 0
  alter ibreak_$loop_second acmag = 0
end

* ---------------------------------------------------------------------------
* Return ratio
* ---------------------------------------------------------------------------

* Every vector is made afresh in the current-run plot, so a failed step
* leaves it missing and each test below reads false.
let loop_valid = 0
if $?loop_ready
  let loop_vx   = {$loop_voltage_plot}.loop_vx
  let loop_t    = -(loop_vx + loop_iy) / (1 + loop_vx + loop_iy)
  let loop_f    = real(frequency)
  let loop_mag  = mag(loop_t)
  let loop_deg  = cph(loop_t) * 180 / pi
  let loop_n    = length(loop_t)
  let loop_last = loop_n - 1
  if length(loop_vx) = loop_n and length(loop_f) = loop_n and loop_n > 1
    let loop_valid = 1
  end
end

* Negative feedback puts T near 0 degrees at the low end of the sweep.
if loop_valid = 1
  if abs(loop_deg[0]) >= 90
    echo "loops: $loop_figure has T of the wrong sign at $loop_fstart Hz, no margin printed"
    let loop_valid = 0
  end
end
if loop_valid = 1
  if loop_mag[0] < 1
    echo "loops: $loop_figure is below unity at $loop_fstart Hz, no margin printed"
    let loop_valid = 0
  end
end
if loop_valid = 1
  if loop_mag[loop_last] >= 1
    echo "loops: $loop_figure is above unity at $loop_fstop Hz, no margin printed"
    let loop_valid = 0
  end
end

* ---------------------------------------------------------------------------
* Unity crossings
* ---------------------------------------------------------------------------

* Every crossing is interpolated in log frequency and log magnitude, and the
* worst margin among them is kept.
let loop_crossings = 0
if loop_valid = 1
  let loop_k = 1
  while loop_k < loop_n
    let loop_m0 = loop_mag[loop_k - 1]
    let loop_m1 = loop_mag[loop_k]
    if (loop_m0 >= 1 and loop_m1 < 1) or (loop_m0 < 1 and loop_m1 >= 1)
      let loop_u  = ln(loop_m0) / (ln(loop_m0) - ln(loop_m1))
      let loop_fx = exp(ln(loop_f[loop_k - 1]) + loop_u * (ln(loop_f[loop_k]) - ln(loop_f[loop_k - 1])))
      let loop_px = 180 + loop_deg[loop_k - 1] + loop_u * (loop_deg[loop_k] - loop_deg[loop_k - 1])
      if loop_crossings = 0
        let loop_pm = loop_px
        let loop_fc = loop_fx
      end
      if loop_px < loop_pm
        let loop_pm = loop_px
        let loop_fc = loop_fx
      end
      let loop_crossings = loop_crossings + 1
    end
    let loop_k = loop_k + 1
  end
  if loop_crossings = 0
    echo "loops: $loop_figure has no unity crossing, no margin printed"
    let loop_valid = 0
  end
end

* ---------------------------------------------------------------------------
* Result
* ---------------------------------------------------------------------------

if loop_valid = 1
  let loop_fc_mhz = loop_fc / 1e6
  let loop_low_db = 20 * log10(loop_mag[0])
  echo "loops: $loop_figure crosses unity at $&loop_fc_mhz MHz, $&loop_crossings crossing(s)"
  echo "loops: $loop_figure return ratio $&loop_low_db dB at $loop_fstart Hz"
  echo "$loop_figure = $&loop_pm"
  if $?loop_fc_figure
    echo "$loop_fc_figure = $&loop_fc_mhz"
  end
end

* Each loop must name its figure and sides afresh, so a deck that forgets
* them gets no margin in place of the previous loop's.
unset loop_figure
unset loop_fc_figure
unset loop_sides
