* ---------------------------------------------------------------------------
* tone_fourier.sp    Peak-to-peak amplitude of one frequency over a window
* ---------------------------------------------------------------------------
* Runs inside .control after a transient. It expects the variable
* fourier_probe (a vector expression) and the vectors fourier_freq,
* fourier_from and fourier_to. It gives fourier_pp, four times the magnitude
* of the Fourier mean at fourier_freq, or 1e30 when a measure fails. The
* window's mean is taken off first, because the window need not hold whole
* periods, and a DC level left in would leak into the component.

let fourier_pp    = 1e30
let fourier_level = 1e30
meas tran fourier_level avg $fourier_probe from=$&fourier_from to=$&fourier_to
if fourier_level lt 1e29
  let fourier_omega = 2 * pi * fourier_freq
  let fourier_ac    = $fourier_probe - fourier_level
  let fourier_c     = fourier_ac * cos(fourier_omega * time)
  let fourier_s     = fourier_ac * sin(fourier_omega * time)
  let fourier_cos   = 1e30
  let fourier_sin   = 1e30
  meas tran fourier_cos avg fourier_c from=$&fourier_from to=$&fourier_to
  meas tran fourier_sin avg fourier_s from=$&fourier_from to=$&fourier_to
  if (fourier_cos lt 1e29) & (fourier_sin lt 1e29)
    let fourier_pp = 4 * sqrt(fourier_cos^2 + fourier_sin^2)
  end
end
