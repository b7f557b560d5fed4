* ---------------------------------------------------------------------------
* tone_ripple.sp    Differential output over supply ripple
* ---------------------------------------------------------------------------

* AC transfer at the ripple frequency
* The supply source carries ac 1. The run starts from the const plot, so a
* failed analysis leaves the zero supply ripple below in place.
setplot const
let ripple_supply = 0
let ripple_output = 0
ac lin 1 $ripple_freq $ripple_freq
let ripple_supply = abs(v(vdd))
let ripple_output = abs(v(outp) - v(outn))

* checks
if ripple_supply < 0.05
  echo "ripple run failed: supply ripple at vdd below 0.05"
else
  if ripple_output <= 0
    echo "ripple run failed: no differential output"
  else
    let ripple_db = 20 * log10(ripple_output / ripple_supply)
    echo "ripple_db = $&ripple_db"
  end
end
