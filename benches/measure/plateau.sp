* ---------------------------------------------------------------------------
* plateau.sp    Settled output error on two input plateaus
* ---------------------------------------------------------------------------
* Runs inside .control after a transient. It expects t1 and t2 (plateau
* times) and ip1 and ip2 (current into iinp, the negative of that into iinn).

let vp   = vector(2)
let vn   = vector(2)
let op   = vector(2)
let on   = vector(2)
let ip   = vector(2)
let ip[0] = ip1
let ip[1] = ip2

* values on each plateau, each measure checked
* With the variable plateau_average set, each value is the mean over the
* span plateau_span that ends at the plateau time, in place of the value
* at that time.
let k = 0
let found = 0
foreach when $&t1 $&t2
  if $?plateau_average
    let plateau_from = $when - plateau_span
    meas tran mvp avg v(iinp) from=$&plateau_from to=$when
    meas tran mvn avg v(iinn) from=$&plateau_from to=$when
    meas tran mop avg v(outp) from=$&plateau_from to=$when
    meas tran mon avg v(outn) from=$&plateau_from to=$when
  else
    meas tran mvp find v(iinp) at=$when
    meas tran mvn find v(iinn) at=$when
    meas tran mop find v(outp) at=$when
    meas tran mon find v(outn) at=$when
  end
  if length(mvp) = 1 and length(mvn) = 1 and length(mop) = 1 and length(mon) = 1
    let vp[k] = mvp
    let vn[k] = mvn
    let op[k] = mop
    let on[k] = mon
    let found = found + 1
  end
  unlet mvp mvn mop mon
  let k = k + 1
end

* Rf from its own voltage and current; the inputs are MOS gates, so at DC the
* Rf current is the source current less the 100 kohm mirror-model current.
let rfp  = (on - vp) / (vp/100k - ip)
let rfn  = (op - vn) / (vn/100k + ip)
let rown = (mean(rfp) + mean(rfn)) / 2
let err  = 100 * abs((op - on) / (rown * 2 * ip) - 1)

let vod_err_pct = err[0]
if err[1] > err[0]
  let vod_err_pct = err[1]
end
let rown_kohm = rown / 1e3
let err_first_pct = err[0]
let err_second_pct = err[1]
if found = 2
  echo "rown_kohm = $&rown_kohm"
  echo "err_first_pct = $&err_first_pct"
  echo "err_second_pct = $&err_second_pct"
  echo "vod_err_pct = $&vod_err_pct"
else
  echo "plateau: a measure failed, no figure"
end
