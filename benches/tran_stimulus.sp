* ---------------------------------------------------------------------------
* tran_stimulus.sp    Power-up at +100 uA, step to -100 uA, plateau errors
* ---------------------------------------------------------------------------

.param ifs=100u

* power-up ramp and bench current
VSUP supply 0 pwl(0 0 10u {vdd})
IBS  0 ibias  pwl(0 0 10u 10u)

* input: +100 uA, step to -100 uA at 20 us with 10 ns edges
* Start-up ends within 5 us of the ramp at every corner, and a full-scale
* step settles within 1 us, so both plateaus sit well past their settling.
IINP 0 iinp pwl(0 {ifs/2}  20u {ifs/2}  20.01u {-ifs/2})
IINN 0 iinn pwl(0 {-ifs/2} 20u {-ifs/2} 20.01u {ifs/2})

* mode, continuous unless the row sets chop
.param   chop = 0
.csparam chop = {chop}

.save v(outp) v(outn) v(iinp) v(iinn)

.control
.include $ROOT/benches/measure/continuous.sp

* The plateaus are read by value, so a 20 ns step limit serves them, and
* the source breakpoints resolve the edge.
tran 20n 26u 0 20n

* plateau ends, before the step and at the end
let t1  = 19.9u
let t2  = 25.9u
let ip1 = 50u
let ip2 = -50u
.include $ROOT/benches/measure/plateau.sp
.endc
