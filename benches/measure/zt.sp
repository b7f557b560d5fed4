* ---------------------------------------------------------------------------
* zt.sp    Transimpedance error over a dc sweep of the mirror
* ---------------------------------------------------------------------------
* Runs inside .control after "dc IMIR ..." over a symmetric sweep with an odd
* number of points, zero at the centre and +-25 uA (Idiff +-50 uA) at the
* quarter points. A sweep of any other shape prints no figure.

let half = "i-sweep"
let vod = v(outp) - v(outn)
let npts = length(half)
let mid = floor((npts - 1) / 2)
let q = floor((npts - 1) / 4)
let shaped = 0
if (npts % 4) = 1
  if abs(half[mid]) < 1e-12
    if abs(half[mid + q] - 25u) < 1e-9
      let shaped = 1
    end
  end
end

* Rf from its own voltage and current; the inputs are MOS gates, so at DC the
* Rf current is the source current less the 100 kohm mirror-model current.
let rfp = (v(outn) - v(iinp)) / (v(iinp)/100k - half)
let rfn = (v(outp) - v(iinn)) / (v(iinn)/100k + half)
let rown = (mean(rfp) + mean(rfn)) / 2

* slope between -50 and +50 uA
let zt = (vod[mid + q] - vod[mid - q]) / (4 * half[mid + q])
let slope_err = 100 * abs(zt / rown - 1)

* worst point against the zero-input output, up to full scale
let worst = 0
let k = 0
while k < npts
  if k ne mid
    let err = 100 * abs((vod[k] - vod[mid]) / (2 * half[k] * rown) - 1)
    if err > worst
      let worst = err
    end
  end
  let k = k + 1
end

let zt_err_pct = slope_err
if worst > slope_err
  let zt_err_pct = worst
end
let rown_kohm = rown / 1e3
let zt_kohm = zt / 1e3
if shaped = 1
  echo "rown_kohm = $&rown_kohm"
  echo "zt_kohm = $&zt_kohm"
  echo "slope_err_pct = $&slope_err"
  echo "full_range_err_pct = $&worst"
  echo "zt_err_pct = $&zt_err_pct"
else
  echo "zt: sweep is not symmetric with +-25 uA quarter points, no figure"
end
