* ---------------------------------------------------------------------------
* tone_calibrate.sp    Tone source amplitude for the die-node target
* ---------------------------------------------------------------------------

* AC transfer from the tone source to vdd
* The tone source carries ac 1. The run starts from the const plot, so a
* failed analysis leaves the zero transfer below in place.
setplot const
let tone_gain = 0
ac lin 1 $&tone_freq $&tone_freq
let tone_gain = abs(v(vdd))
echo "tone_gain = $&tone_gain"

* implausibly small transfer
if tone_gain < 0.05
  echo "tone calibration failed: transfer to vdd below 0.05"
  set tone_failed
else
  let tone_source = $tone_target / (2 * tone_gain)
  set tone_amplitude = "$&tone_source"
end
