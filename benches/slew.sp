ramsense slew symmetry
* ---------------------------------------------------------------------------
* slew.sp    Full-scale steps in both directions after power-up
* ---------------------------------------------------------------------------

.include $ROOT/benches/fixture.sp

.param ifs=100u

* power-up ramp and bench current
VSUP supply 0 pwl(0 0 10u {vdd})
IBS  0 ibias  pwl(0 0 10u 10u)

* input: +100 uA, -100 uA from 20 us, +100 uA again from 23 us, 10 ns edges
IINP 0 iinp pwl(0 {ifs/2}  20u {ifs/2}  20.01u {-ifs/2} 23u {-ifs/2} 23.01u {ifs/2})
IINN 0 iinn pwl(0 {-ifs/2} 20u {-ifs/2} 20.01u {ifs/2}  23u {ifs/2}  23.01u {-ifs/2})

.save v(outp) v(outn)

.control
* The 1 ns step limit resolves the 20-80 % interval of a 10 ns edge.
tran 1n 26u 0 1n

* edges, as in the input sources above
let output_p    = v(outp)
let output_n    = v(outn)
let edge_first  = 20u
let edge_second = 23u
let edge_end    = 25.9u
.include $ROOT/benches/measure/settle_slew.sp
.endc
.end
