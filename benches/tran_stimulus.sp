* ---------------------------------------------------------------------------
* tran_stimulus.sp    Power-up at +100 uA, step to -100 uA, plateau errors
* ---------------------------------------------------------------------------

.param ifs=100u

* power-up ramp and bench current
VSUP supply 0 pwl(0 0 10u {vdd})
IBS  0 ibias  pwl(0 0 10u 10u)

* input: +100 uA, step to -100 uA at 30 us with 10 ns edges
IINP 0 iinp pwl(0 {ifs/2}  30u {ifs/2}  30.01u {-ifs/2})
IINN 0 iinn pwl(0 {-ifs/2} 30u {-ifs/2} 30.01u {ifs/2})

* mode, continuous unless the row sets chop
.param   chop = 0
.csparam chop = {chop}

.save v(outp) v(outn) v(iinp) v(iinn)

.control
.include $ROOT/benches/measure/continuous.sp

tran 5n 40u

* plateau ends, before the step and at the end
let t1  = 29.9u
let t2  = 39.9u
let ip1 = 50u
let ip2 = -50u
.include $ROOT/benches/measure/plateau.sp
.endc
