plateau measure over whole chop periods
* ---------------------------------------------------------------------------
* plateau_chop_average.sp    Exact plateaus under a 20 mVpp chop ripple
* ---------------------------------------------------------------------------
* Both Rf are 10 kohm and the inputs sit at 1.65 V, so each plateau is
* exactly Rf x Idiff. OUTP carries a square chop ripple of 20 mVpp at 4 MHz,
* which a value taken at a plateau time would read as up to 1 % error, and
* the mean over four whole periods removes.
* expect: vod_err_pct 0 0.01
* expect: rown_kohm 10 0.001

VIP iinp 0 1.65
VIN iinn 0 1.65
VON outn 0 pwl(0 1.315 2.8u 1.315 2.81u 2.315)
VOB outb 0 pwl(0 2.315 2.8u 2.315 2.81u 1.315)
VOR outr 0 pulse(-10m 10m 37n 1n 1n 124n 250n)
BOP outp 0 v = v(outb) + v(outr)

.control
tran 0.5n 5.8u 0 0.5n
let ip1 = 50u
let ip2 = -50u
let t1  = 2.8u
let t2  = 5.8u
let plateau_span = 1u
set plateau_average
.include $ROOT/benches/measure/plateau.sp
.endc
.end
